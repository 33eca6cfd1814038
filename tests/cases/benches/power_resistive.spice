* resistive stand-ins, supply power vdd^2/R, outputs held at mid-rail by ideal sources
* so that the load inverters draw crowbar current that the bench must not count
.subckt cmp_block_p INA INB SELA SELB REF1 REF2 REF3 REF4 REF5 REF6 REF7 REF8 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VDD VSS
RSUPPLY VDD VSS {supply_p}
EOUT1 OUT1 VSS VDD VSS 0.5
EOUT2 OUT2 VSS VDD VSS 0.5
EOUT3 OUT3 VSS VDD VSS 0.5
EOUT4 OUT4 VSS VDD VSS 0.5
EOUT5 OUT5 VSS VDD VSS 0.5
EOUT6 OUT6 VSS VDD VSS 0.5
EOUT7 OUT7 VSS VDD VSS 0.5
EOUT8 OUT8 VSS VDD VSS 0.5
.ends

.subckt cmp_block_n INA INB SELA SELB REF1 REF2 REF3 REF4 REF5 REF6 REF7 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 VDD VSS
RSUPPLY VDD VSS {supply_n}
EOUT1 OUT1 VSS VDD VSS 0.5
EOUT2 OUT2 VSS VDD VSS 0.5
EOUT3 OUT3 VSS VDD VSS 0.5
EOUT4 OUT4 VSS VDD VSS 0.5
EOUT5 OUT5 VSS VDD VSS 0.5
EOUT6 OUT6 VSS VDD VSS 0.5
EOUT7 OUT7 VSS VDD VSS 0.5
.ends
