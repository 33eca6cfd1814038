* comparator stand-ins: an ideal decision per branch through an RC, of time constant first_p (first_n in block N) before the time second_pass and second_p (second_n) after it
.subckt cmp_block_p INA INB SELA SELB REF1 REF2 REF3 REF4 REF5 REF6 REF7 REF8 TR1_0 TR1_1 TR1_2 TR1_3 TR1_4 TR1_5 TR1_6
+ TR2_0 TR2_1 TR2_2 TR2_3 TR2_4 TR2_5 TR2_6 TR3_0 TR3_1 TR3_2 TR3_3 TR3_4 TR3_5 TR3_6 TR4_0 TR4_1 TR4_2 TR4_3 TR4_4
+ TR4_5 TR4_6 TR5_0 TR5_1 TR5_2 TR5_3 TR5_4 TR5_5 TR5_6 TR6_0 TR6_1 TR6_2 TR6_3 TR6_4 TR6_5 TR6_6 TR7_0 TR7_1 TR7_2
+ TR7_3 TR7_4 TR7_5 TR7_6 TR8_0 TR8_1 TR8_2 TR8_3 TR8_4 TR8_5 TR8_6 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VDD VSS
BIN in VSS V = (v(SELA,VSS) * v(INA,VSS) + v(SELB,VSS) * v(INB,VSS)) / (v(SELA,VSS) + v(SELB,VSS))
BDEC1 decision1 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF1,VSS)) / 1m)) / 2
BRC1 VSS filtered1 I = 1p * (v(decision1) - v(filtered1)) / (time < {second_pass} ? {first_p} : {second_p})
CRC1 filtered1 VSS 1p
EOUT1 OUT1 VSS filtered1 VSS 1
BDEC2 decision2 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF2,VSS)) / 1m)) / 2
BRC2 VSS filtered2 I = 1p * (v(decision2) - v(filtered2)) / (time < {second_pass} ? {first_p} : {second_p})
CRC2 filtered2 VSS 1p
EOUT2 OUT2 VSS filtered2 VSS 1
BDEC3 decision3 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF3,VSS)) / 1m)) / 2
BRC3 VSS filtered3 I = 1p * (v(decision3) - v(filtered3)) / (time < {second_pass} ? {first_p} : {second_p})
CRC3 filtered3 VSS 1p
EOUT3 OUT3 VSS filtered3 VSS 1
BDEC4 decision4 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF4,VSS)) / 1m)) / 2
BRC4 VSS filtered4 I = 1p * (v(decision4) - v(filtered4)) / (time < {second_pass} ? {first_p} : {second_p})
CRC4 filtered4 VSS 1p
EOUT4 OUT4 VSS filtered4 VSS 1
BDEC5 decision5 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF5,VSS)) / 1m)) / 2
BRC5 VSS filtered5 I = 1p * (v(decision5) - v(filtered5)) / (time < {second_pass} ? {first_p} : {second_p})
CRC5 filtered5 VSS 1p
EOUT5 OUT5 VSS filtered5 VSS 1
BDEC6 decision6 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF6,VSS)) / 1m)) / 2
BRC6 VSS filtered6 I = 1p * (v(decision6) - v(filtered6)) / (time < {second_pass} ? {first_p} : {second_p})
CRC6 filtered6 VSS 1p
EOUT6 OUT6 VSS filtered6 VSS 1
BDEC7 decision7 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF7,VSS)) / 1m)) / 2
BRC7 VSS filtered7 I = 1p * (v(decision7) - v(filtered7)) / (time < {second_pass} ? {first_p} : {second_p})
CRC7 filtered7 VSS 1p
EOUT7 OUT7 VSS filtered7 VSS 1
BDEC8 decision8 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF8,VSS)) / 1m)) / 2
BRC8 VSS filtered8 I = 1p * (v(decision8) - v(filtered8)) / (time < {second_pass} ? {first_p} : {second_p})
CRC8 filtered8 VSS 1p
EOUT8 OUT8 VSS filtered8 VSS 1
.ends
.subckt cmp_block_n INA INB SELA SELB REF1 REF2 REF3 REF4 REF5 REF6 REF7 TR1_0 TR1_1 TR1_2 TR1_3 TR1_4 TR1_5 TR1_6 TR2_0
+ TR2_1 TR2_2 TR2_3 TR2_4 TR2_5 TR2_6 TR3_0 TR3_1 TR3_2 TR3_3 TR3_4 TR3_5 TR3_6 TR4_0 TR4_1 TR4_2 TR4_3 TR4_4 TR4_5
+ TR4_6 TR5_0 TR5_1 TR5_2 TR5_3 TR5_4 TR5_5 TR5_6 TR6_0 TR6_1 TR6_2 TR6_3 TR6_4 TR6_5 TR6_6 TR7_0 TR7_1 TR7_2 TR7_3
+ TR7_4 TR7_5 TR7_6 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 VDD VSS
BIN in VSS V = (v(SELA,VSS) * v(INA,VSS) + v(SELB,VSS) * v(INB,VSS)) / (v(SELA,VSS) + v(SELB,VSS))
BDEC1 decision1 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF1,VSS)) / 1m)) / 2
BRC1 VSS filtered1 I = 1p * (v(decision1) - v(filtered1)) / (time < {second_pass} ? {first_n} : {second_n})
CRC1 filtered1 VSS 1p
EOUT1 OUT1 VSS filtered1 VSS 1
BDEC2 decision2 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF2,VSS)) / 1m)) / 2
BRC2 VSS filtered2 I = 1p * (v(decision2) - v(filtered2)) / (time < {second_pass} ? {first_n} : {second_n})
CRC2 filtered2 VSS 1p
EOUT2 OUT2 VSS filtered2 VSS 1
BDEC3 decision3 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF3,VSS)) / 1m)) / 2
BRC3 VSS filtered3 I = 1p * (v(decision3) - v(filtered3)) / (time < {second_pass} ? {first_n} : {second_n})
CRC3 filtered3 VSS 1p
EOUT3 OUT3 VSS filtered3 VSS 1
BDEC4 decision4 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF4,VSS)) / 1m)) / 2
BRC4 VSS filtered4 I = 1p * (v(decision4) - v(filtered4)) / (time < {second_pass} ? {first_n} : {second_n})
CRC4 filtered4 VSS 1p
EOUT4 OUT4 VSS filtered4 VSS 1
BDEC5 decision5 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF5,VSS)) / 1m)) / 2
BRC5 VSS filtered5 I = 1p * (v(decision5) - v(filtered5)) / (time < {second_pass} ? {first_n} : {second_n})
CRC5 filtered5 VSS 1p
EOUT5 OUT5 VSS filtered5 VSS 1
BDEC6 decision6 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF6,VSS)) / 1m)) / 2
BRC6 VSS filtered6 I = 1p * (v(decision6) - v(filtered6)) / (time < {second_pass} ? {first_n} : {second_n})
CRC6 filtered6 VSS 1p
EOUT6 OUT6 VSS filtered6 VSS 1
BDEC7 decision7 VSS V = v(VDD,VSS) * (1 + tanh((v(in,VSS) - v(REF7,VSS)) / 1m)) / 2
BRC7 VSS filtered7 I = 1p * (v(decision7) - v(filtered7)) / (time < {second_pass} ? {first_n} : {second_n})
CRC7 filtered7 VSS 1p
EOUT7 OUT7 VSS filtered7 VSS 1
.ends
