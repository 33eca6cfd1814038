* comparator stand-ins: an ideal decision per branch, delayed by delay_p (delay_n in block N) on a lossless line matched at its far end
.subckt cmp_block_p INA INB SELA SELB REF1 REF2 REF3 REF4 REF5 REF6 REF7 REF8 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VDD VSS
BIN in VSS V = (v(SELA,VSS) * v(INA,VSS) + v(SELB,VSS) * v(INB,VSS)) / (v(SELA,VSS) + v(SELB,VSS))
BDEC1 decision1 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF1,VSS)) / 1m)) / 2
TDEL1 decision1 VSS delayed1 VSS Z0=1k TD={delay_p}
RDEL1 delayed1 VSS 1k
EOUT1 OUT1 VSS delayed1 VSS 1
BDEC2 decision2 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF2,VSS)) / 1m)) / 2
TDEL2 decision2 VSS delayed2 VSS Z0=1k TD={delay_p}
RDEL2 delayed2 VSS 1k
EOUT2 OUT2 VSS delayed2 VSS 1
BDEC3 decision3 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF3,VSS)) / 1m)) / 2
TDEL3 decision3 VSS delayed3 VSS Z0=1k TD={delay_p}
RDEL3 delayed3 VSS 1k
EOUT3 OUT3 VSS delayed3 VSS 1
BDEC4 decision4 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF4,VSS)) / 1m)) / 2
TDEL4 decision4 VSS delayed4 VSS Z0=1k TD={delay_p}
RDEL4 delayed4 VSS 1k
EOUT4 OUT4 VSS delayed4 VSS 1
BDEC5 decision5 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF5,VSS)) / 1m)) / 2
TDEL5 decision5 VSS delayed5 VSS Z0=1k TD={delay_p}
RDEL5 delayed5 VSS 1k
EOUT5 OUT5 VSS delayed5 VSS 1
BDEC6 decision6 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF6,VSS)) / 1m)) / 2
TDEL6 decision6 VSS delayed6 VSS Z0=1k TD={delay_p}
RDEL6 delayed6 VSS 1k
EOUT6 OUT6 VSS delayed6 VSS 1
BDEC7 decision7 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF7,VSS)) / 1m)) / 2
TDEL7 decision7 VSS delayed7 VSS Z0=1k TD={delay_p}
RDEL7 delayed7 VSS 1k
EOUT7 OUT7 VSS delayed7 VSS 1
BDEC8 decision8 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF8,VSS)) / 1m)) / 2
TDEL8 decision8 VSS delayed8 VSS Z0=1k TD={delay_p}
RDEL8 delayed8 VSS 1k
EOUT8 OUT8 VSS delayed8 VSS 1
.ends
.subckt cmp_block_n INA INB SELA SELB REF1 REF2 REF3 REF4 REF5 REF6 REF7 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 VDD VSS
BIN in VSS V = (v(SELA,VSS) * v(INA,VSS) + v(SELB,VSS) * v(INB,VSS)) / (v(SELA,VSS) + v(SELB,VSS))
BDEC1 decision1 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF1,VSS)) / 1m)) / 2
TDEL1 decision1 VSS delayed1 VSS Z0=1k TD={delay_n}
RDEL1 delayed1 VSS 1k
EOUT1 OUT1 VSS delayed1 VSS 1
BDEC2 decision2 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF2,VSS)) / 1m)) / 2
TDEL2 decision2 VSS delayed2 VSS Z0=1k TD={delay_n}
RDEL2 delayed2 VSS 1k
EOUT2 OUT2 VSS delayed2 VSS 1
BDEC3 decision3 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF3,VSS)) / 1m)) / 2
TDEL3 decision3 VSS delayed3 VSS Z0=1k TD={delay_n}
RDEL3 delayed3 VSS 1k
EOUT3 OUT3 VSS delayed3 VSS 1
BDEC4 decision4 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF4,VSS)) / 1m)) / 2
TDEL4 decision4 VSS delayed4 VSS Z0=1k TD={delay_n}
RDEL4 delayed4 VSS 1k
EOUT4 OUT4 VSS delayed4 VSS 1
BDEC5 decision5 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF5,VSS)) / 1m)) / 2
TDEL5 decision5 VSS delayed5 VSS Z0=1k TD={delay_n}
RDEL5 delayed5 VSS 1k
EOUT5 OUT5 VSS delayed5 VSS 1
BDEC6 decision6 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF6,VSS)) / 1m)) / 2
TDEL6 decision6 VSS delayed6 VSS Z0=1k TD={delay_n}
RDEL6 delayed6 VSS 1k
EOUT6 OUT6 VSS delayed6 VSS 1
BDEC7 decision7 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF7,VSS)) / 1m)) / 2
TDEL7 decision7 VSS delayed7 VSS Z0=1k TD={delay_n}
RDEL7 delayed7 VSS 1k
EOUT7 OUT7 VSS delayed7 VSS 1
.ends
