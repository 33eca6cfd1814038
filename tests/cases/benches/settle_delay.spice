* comparator stand-ins: an ideal decision per branch, delayed by delay_p (delay_n in block N) on a lossless line matched at its far end
* Each decision reaches its line through a 1 ps RC, which holds the simulator's time step down across the decision's
* edge, since the deck's largest step would otherwise run over it.
.subckt cmp_block_p INA INB SELA SELB REF1 REF2 REF3 REF4 REF5 REF6 REF7 REF8 TR1_0 TR1_1 TR1_2 TR1_3 TR1_4 TR1_5 TR1_6
+ TR2_0 TR2_1 TR2_2 TR2_3 TR2_4 TR2_5 TR2_6 TR3_0 TR3_1 TR3_2 TR3_3 TR3_4 TR3_5 TR3_6 TR4_0 TR4_1 TR4_2 TR4_3 TR4_4
+ TR4_5 TR4_6 TR5_0 TR5_1 TR5_2 TR5_3 TR5_4 TR5_5 TR5_6 TR6_0 TR6_1 TR6_2 TR6_3 TR6_4 TR6_5 TR6_6 TR7_0 TR7_1 TR7_2
+ TR7_3 TR7_4 TR7_5 TR7_6 TR8_0 TR8_1 TR8_2 TR8_3 TR8_4 TR8_5 TR8_6 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VDD VSS
BIN in VSS V = (v(SELA,VSS) * v(INA,VSS) + v(SELB,VSS) * v(INB,VSS)) / (v(SELA,VSS) + v(SELB,VSS))
BDEC1 raw1 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF1,VSS)) / 1m)) / 2
RDEC1 raw1 decision1 1
CDEC1 decision1 VSS 1p
TDEL1 decision1 VSS delayed1 VSS Z0=1k TD={delay_p}
RDEL1 delayed1 VSS 1k
EOUT1 OUT1 VSS delayed1 VSS 1
BDEC2 raw2 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF2,VSS)) / 1m)) / 2
RDEC2 raw2 decision2 1
CDEC2 decision2 VSS 1p
TDEL2 decision2 VSS delayed2 VSS Z0=1k TD={delay_p}
RDEL2 delayed2 VSS 1k
EOUT2 OUT2 VSS delayed2 VSS 1
BDEC3 raw3 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF3,VSS)) / 1m)) / 2
RDEC3 raw3 decision3 1
CDEC3 decision3 VSS 1p
TDEL3 decision3 VSS delayed3 VSS Z0=1k TD={delay_p}
RDEL3 delayed3 VSS 1k
EOUT3 OUT3 VSS delayed3 VSS 1
BDEC4 raw4 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF4,VSS)) / 1m)) / 2
RDEC4 raw4 decision4 1
CDEC4 decision4 VSS 1p
TDEL4 decision4 VSS delayed4 VSS Z0=1k TD={delay_p}
RDEL4 delayed4 VSS 1k
EOUT4 OUT4 VSS delayed4 VSS 1
BDEC5 raw5 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF5,VSS)) / 1m)) / 2
RDEC5 raw5 decision5 1
CDEC5 decision5 VSS 1p
TDEL5 decision5 VSS delayed5 VSS Z0=1k TD={delay_p}
RDEL5 delayed5 VSS 1k
EOUT5 OUT5 VSS delayed5 VSS 1
BDEC6 raw6 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF6,VSS)) / 1m)) / 2
RDEC6 raw6 decision6 1
CDEC6 decision6 VSS 1p
TDEL6 decision6 VSS delayed6 VSS Z0=1k TD={delay_p}
RDEL6 delayed6 VSS 1k
EOUT6 OUT6 VSS delayed6 VSS 1
BDEC7 raw7 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF7,VSS)) / 1m)) / 2
RDEC7 raw7 decision7 1
CDEC7 decision7 VSS 1p
TDEL7 decision7 VSS delayed7 VSS Z0=1k TD={delay_p}
RDEL7 delayed7 VSS 1k
EOUT7 OUT7 VSS delayed7 VSS 1
BDEC8 raw8 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF8,VSS)) / 1m)) / 2
RDEC8 raw8 decision8 1
CDEC8 decision8 VSS 1p
TDEL8 decision8 VSS delayed8 VSS Z0=1k TD={delay_p}
RDEL8 delayed8 VSS 1k
EOUT8 OUT8 VSS delayed8 VSS 1
.ends
.subckt cmp_block_n INA INB SELA SELB REF1 REF2 REF3 REF4 REF5 REF6 REF7 TR1_0 TR1_1 TR1_2 TR1_3 TR1_4 TR1_5 TR1_6 TR2_0
+ TR2_1 TR2_2 TR2_3 TR2_4 TR2_5 TR2_6 TR3_0 TR3_1 TR3_2 TR3_3 TR3_4 TR3_5 TR3_6 TR4_0 TR4_1 TR4_2 TR4_3 TR4_4 TR4_5
+ TR4_6 TR5_0 TR5_1 TR5_2 TR5_3 TR5_4 TR5_5 TR5_6 TR6_0 TR6_1 TR6_2 TR6_3 TR6_4 TR6_5 TR6_6 TR7_0 TR7_1 TR7_2 TR7_3
+ TR7_4 TR7_5 TR7_6 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 VDD VSS
BIN in VSS V = (v(SELA,VSS) * v(INA,VSS) + v(SELB,VSS) * v(INB,VSS)) / (v(SELA,VSS) + v(SELB,VSS))
BDEC1 raw1 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF1,VSS)) / 1m)) / 2
RDEC1 raw1 decision1 1
CDEC1 decision1 VSS 1p
TDEL1 decision1 VSS delayed1 VSS Z0=1k TD={delay_n}
RDEL1 delayed1 VSS 1k
EOUT1 OUT1 VSS delayed1 VSS 1
BDEC2 raw2 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF2,VSS)) / 1m)) / 2
RDEC2 raw2 decision2 1
CDEC2 decision2 VSS 1p
TDEL2 decision2 VSS delayed2 VSS Z0=1k TD={delay_n}
RDEL2 delayed2 VSS 1k
EOUT2 OUT2 VSS delayed2 VSS 1
BDEC3 raw3 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF3,VSS)) / 1m)) / 2
RDEC3 raw3 decision3 1
CDEC3 decision3 VSS 1p
TDEL3 decision3 VSS delayed3 VSS Z0=1k TD={delay_n}
RDEL3 delayed3 VSS 1k
EOUT3 OUT3 VSS delayed3 VSS 1
BDEC4 raw4 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF4,VSS)) / 1m)) / 2
RDEC4 raw4 decision4 1
CDEC4 decision4 VSS 1p
TDEL4 decision4 VSS delayed4 VSS Z0=1k TD={delay_n}
RDEL4 delayed4 VSS 1k
EOUT4 OUT4 VSS delayed4 VSS 1
BDEC5 raw5 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF5,VSS)) / 1m)) / 2
RDEC5 raw5 decision5 1
CDEC5 decision5 VSS 1p
TDEL5 decision5 VSS delayed5 VSS Z0=1k TD={delay_n}
RDEL5 delayed5 VSS 1k
EOUT5 OUT5 VSS delayed5 VSS 1
BDEC6 raw6 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF6,VSS)) / 1m)) / 2
RDEC6 raw6 decision6 1
CDEC6 decision6 VSS 1p
TDEL6 decision6 VSS delayed6 VSS Z0=1k TD={delay_n}
RDEL6 delayed6 VSS 1k
EOUT6 OUT6 VSS delayed6 VSS 1
BDEC7 raw7 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF7,VSS)) / 1m)) / 2
RDEC7 raw7 decision7 1
CDEC7 decision7 VSS 1p
TDEL7 decision7 VSS delayed7 VSS Z0=1k TD={delay_n}
RDEL7 delayed7 VSS 1k
EOUT7 OUT7 VSS delayed7 VSS 1
.ends
