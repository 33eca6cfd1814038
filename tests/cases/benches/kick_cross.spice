* cross-coupled stand-ins, the two input gates of each block couple through a set capacitor
.subckt cmp_block_p INA INB SELA SELB REF1 REF2 REF3 REF4 REF5 REF6 REF7 REF8 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VDD VSS
CX INA INB {cross_p}
ROUT1 OUT1 VSS 1meg
ROUT2 OUT2 VSS 1meg
ROUT3 OUT3 VSS 1meg
ROUT4 OUT4 VSS 1meg
ROUT5 OUT5 VSS 1meg
ROUT6 OUT6 VSS 1meg
ROUT7 OUT7 VSS 1meg
ROUT8 OUT8 VSS 1meg
.ends

.subckt cmp_block_n INA INB SELA SELB REF1 REF2 REF3 REF4 REF5 REF6 REF7 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 VDD VSS
CX INA INB {cross_n}
ROUT1 OUT1 VSS 1meg
ROUT2 OUT2 VSS 1meg
ROUT3 OUT3 VSS 1meg
ROUT4 OUT4 VSS 1meg
ROUT5 OUT5 VSS 1meg
ROUT6 OUT6 VSS 1meg
ROUT7 OUT7 VSS 1meg
.ends
