* coupled stand-ins, each input gate couples to its own select pin through a set capacitor
.subckt cmp_block_p INA INB SELA SELB REF1 REF2 REF3 REF4 REF5 REF6 REF7 REF8 TR1_0 TR1_1 TR1_2 TR1_3 TR1_4 TR1_5 TR1_6
+ TR2_0 TR2_1 TR2_2 TR2_3 TR2_4 TR2_5 TR2_6 TR3_0 TR3_1 TR3_2 TR3_3 TR3_4 TR3_5 TR3_6 TR4_0 TR4_1 TR4_2 TR4_3 TR4_4
+ TR4_5 TR4_6 TR5_0 TR5_1 TR5_2 TR5_3 TR5_4 TR5_5 TR5_6 TR6_0 TR6_1 TR6_2 TR6_3 TR6_4 TR6_5 TR6_6 TR7_0 TR7_1 TR7_2
+ TR7_3 TR7_4 TR7_5 TR7_6 TR8_0 TR8_1 TR8_2 TR8_3 TR8_4 TR8_5 TR8_6 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VDD VSS
CA INA SELA {couple_pa}
CB INB SELB {couple_pb}
ROUT1 OUT1 VSS 1meg
ROUT2 OUT2 VSS 1meg
ROUT3 OUT3 VSS 1meg
ROUT4 OUT4 VSS 1meg
ROUT5 OUT5 VSS 1meg
ROUT6 OUT6 VSS 1meg
ROUT7 OUT7 VSS 1meg
ROUT8 OUT8 VSS 1meg
.ends

.subckt cmp_block_n INA INB SELA SELB REF1 REF2 REF3 REF4 REF5 REF6 REF7 TR1_0 TR1_1 TR1_2 TR1_3 TR1_4 TR1_5 TR1_6 TR2_0
+ TR2_1 TR2_2 TR2_3 TR2_4 TR2_5 TR2_6 TR3_0 TR3_1 TR3_2 TR3_3 TR3_4 TR3_5 TR3_6 TR4_0 TR4_1 TR4_2 TR4_3 TR4_4 TR4_5
+ TR4_6 TR5_0 TR5_1 TR5_2 TR5_3 TR5_4 TR5_5 TR5_6 TR6_0 TR6_1 TR6_2 TR6_3 TR6_4 TR6_5 TR6_6 TR7_0 TR7_1 TR7_2 TR7_3
+ TR7_4 TR7_5 TR7_6 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 VDD VSS
CA INA SELA {couple_na}
CB INB SELB {couple_nb}
ROUT1 OUT1 VSS 1meg
ROUT2 OUT2 VSS 1meg
ROUT3 OUT3 VSS 1meg
ROUT4 OUT4 VSS 1meg
ROUT5 OUT5 VSS 1meg
ROUT6 OUT6 VSS 1meg
ROUT7 OUT7 VSS 1meg
.ends
