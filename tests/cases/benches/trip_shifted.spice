* behavioural comparators with a set trip shift on one output of each block and channel,
* every other output tripping at its tap
* Each branch's trim moves its trip point up by trim_step a code from the middle code, less 1 uV, so that
* at the middle code the trim search finds the output just past its tap and keeps the top bit without a tie.
.subckt cmp_block_p INA INB SELA SELB REF1 REF2 REF3 REF4 REF5 REF6 REF7 REF8 TR1_0 TR1_1 TR1_2 TR1_3 TR1_4 TR1_5 TR1_6
+ TR2_0 TR2_1 TR2_2 TR2_3 TR2_4 TR2_5 TR2_6 TR3_0 TR3_1 TR3_2 TR3_3 TR3_4 TR3_5 TR3_6 TR4_0 TR4_1 TR4_2 TR4_3 TR4_4
+ TR4_5 TR4_6 TR5_0 TR5_1 TR5_2 TR5_3 TR5_4 TR5_5 TR5_6 TR6_0 TR6_1 TR6_2 TR6_3 TR6_4 TR6_5 TR6_6 TR7_0 TR7_1 TR7_2
+ TR7_3 TR7_4 TR7_5 TR7_6 TR8_0 TR8_1 TR8_2 TR8_3 TR8_4 TR8_5 TR8_6 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VDD VSS
BTRIM1 trim1 VSS V={trim_step*((v(TR1_0,VSS) + 2*v(TR1_1,VSS) + 4*v(TR1_2,VSS) + 8*v(TR1_3,VSS) + 16*v(TR1_4,VSS) + 32*v(TR1_5,VSS) + 64*v(TR1_6,VSS))/v(VDD,VSS) - 64) - 1u}
BTRIM2 trim2 VSS V={trim_step*((v(TR2_0,VSS) + 2*v(TR2_1,VSS) + 4*v(TR2_2,VSS) + 8*v(TR2_3,VSS) + 16*v(TR2_4,VSS) + 32*v(TR2_5,VSS) + 64*v(TR2_6,VSS))/v(VDD,VSS) - 64) - 1u}
BTRIM3 trim3 VSS V={trim_step*((v(TR3_0,VSS) + 2*v(TR3_1,VSS) + 4*v(TR3_2,VSS) + 8*v(TR3_3,VSS) + 16*v(TR3_4,VSS) + 32*v(TR3_5,VSS) + 64*v(TR3_6,VSS))/v(VDD,VSS) - 64) - 1u}
BTRIM4 trim4 VSS V={trim_step*((v(TR4_0,VSS) + 2*v(TR4_1,VSS) + 4*v(TR4_2,VSS) + 8*v(TR4_3,VSS) + 16*v(TR4_4,VSS) + 32*v(TR4_5,VSS) + 64*v(TR4_6,VSS))/v(VDD,VSS) - 64) - 1u}
BTRIM5 trim5 VSS V={trim_step*((v(TR5_0,VSS) + 2*v(TR5_1,VSS) + 4*v(TR5_2,VSS) + 8*v(TR5_3,VSS) + 16*v(TR5_4,VSS) + 32*v(TR5_5,VSS) + 64*v(TR5_6,VSS))/v(VDD,VSS) - 64) - 1u}
BTRIM6 trim6 VSS V={trim_step*((v(TR6_0,VSS) + 2*v(TR6_1,VSS) + 4*v(TR6_2,VSS) + 8*v(TR6_3,VSS) + 16*v(TR6_4,VSS) + 32*v(TR6_5,VSS) + 64*v(TR6_6,VSS))/v(VDD,VSS) - 64) - 1u}
BTRIM7 trim7 VSS V={trim_step*((v(TR7_0,VSS) + 2*v(TR7_1,VSS) + 4*v(TR7_2,VSS) + 8*v(TR7_3,VSS) + 16*v(TR7_4,VSS) + 32*v(TR7_5,VSS) + 64*v(TR7_6,VSS))/v(VDD,VSS) - 64) - 1u}
BTRIM8 trim8 VSS V={trim_step*((v(TR8_0,VSS) + 2*v(TR8_1,VSS) + 4*v(TR8_2,VSS) + 8*v(TR8_3,VSS) + 16*v(TR8_4,VSS) + 32*v(TR8_5,VSS) + 64*v(TR8_6,VSS))/v(VDD,VSS) - 64) - 1u}
BOUT1 OUT1 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF1,VSS)-0-v(trim1,VSS)) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF1,VSS)-0-v(trim1,VSS))))}
BOUT2 OUT2 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF2,VSS)-0-v(trim2,VSS)) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF2,VSS)-0-v(trim2,VSS))))}
BOUT3 OUT3 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF3,VSS)-0-v(trim3,VSS)) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF3,VSS)-0-v(trim3,VSS))))}
BOUT4 OUT4 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF4,VSS)-shift_pa-v(trim4,VSS)) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF4,VSS)-shift_pb-v(trim4,VSS))))}
BOUT5 OUT5 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF5,VSS)-0-v(trim5,VSS)) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF5,VSS)-0-v(trim5,VSS))))}
BOUT6 OUT6 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF6,VSS)-0-v(trim6,VSS)) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF6,VSS)-0-v(trim6,VSS))))}
BOUT7 OUT7 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF7,VSS)-0-v(trim7,VSS)) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF7,VSS)-0-v(trim7,VSS))))}
BOUT8 OUT8 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF8,VSS)-0-v(trim8,VSS)) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF8,VSS)-0-v(trim8,VSS))))}
.ends

.subckt cmp_block_n INA INB SELA SELB REF1 REF2 REF3 REF4 REF5 REF6 REF7 TR1_0 TR1_1 TR1_2 TR1_3 TR1_4 TR1_5 TR1_6 TR2_0
+ TR2_1 TR2_2 TR2_3 TR2_4 TR2_5 TR2_6 TR3_0 TR3_1 TR3_2 TR3_3 TR3_4 TR3_5 TR3_6 TR4_0 TR4_1 TR4_2 TR4_3 TR4_4 TR4_5
+ TR4_6 TR5_0 TR5_1 TR5_2 TR5_3 TR5_4 TR5_5 TR5_6 TR6_0 TR6_1 TR6_2 TR6_3 TR6_4 TR6_5 TR6_6 TR7_0 TR7_1 TR7_2 TR7_3
+ TR7_4 TR7_5 TR7_6 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 VDD VSS
BTRIM1 trim1 VSS V={trim_step*((v(TR1_0,VSS) + 2*v(TR1_1,VSS) + 4*v(TR1_2,VSS) + 8*v(TR1_3,VSS) + 16*v(TR1_4,VSS) + 32*v(TR1_5,VSS) + 64*v(TR1_6,VSS))/v(VDD,VSS) - 64) - 1u}
BTRIM2 trim2 VSS V={trim_step*((v(TR2_0,VSS) + 2*v(TR2_1,VSS) + 4*v(TR2_2,VSS) + 8*v(TR2_3,VSS) + 16*v(TR2_4,VSS) + 32*v(TR2_5,VSS) + 64*v(TR2_6,VSS))/v(VDD,VSS) - 64) - 1u}
BTRIM3 trim3 VSS V={trim_step*((v(TR3_0,VSS) + 2*v(TR3_1,VSS) + 4*v(TR3_2,VSS) + 8*v(TR3_3,VSS) + 16*v(TR3_4,VSS) + 32*v(TR3_5,VSS) + 64*v(TR3_6,VSS))/v(VDD,VSS) - 64) - 1u}
BTRIM4 trim4 VSS V={trim_step*((v(TR4_0,VSS) + 2*v(TR4_1,VSS) + 4*v(TR4_2,VSS) + 8*v(TR4_3,VSS) + 16*v(TR4_4,VSS) + 32*v(TR4_5,VSS) + 64*v(TR4_6,VSS))/v(VDD,VSS) - 64) - 1u}
BTRIM5 trim5 VSS V={trim_step*((v(TR5_0,VSS) + 2*v(TR5_1,VSS) + 4*v(TR5_2,VSS) + 8*v(TR5_3,VSS) + 16*v(TR5_4,VSS) + 32*v(TR5_5,VSS) + 64*v(TR5_6,VSS))/v(VDD,VSS) - 64) - 1u}
BTRIM6 trim6 VSS V={trim_step*((v(TR6_0,VSS) + 2*v(TR6_1,VSS) + 4*v(TR6_2,VSS) + 8*v(TR6_3,VSS) + 16*v(TR6_4,VSS) + 32*v(TR6_5,VSS) + 64*v(TR6_6,VSS))/v(VDD,VSS) - 64) - 1u}
BTRIM7 trim7 VSS V={trim_step*((v(TR7_0,VSS) + 2*v(TR7_1,VSS) + 4*v(TR7_2,VSS) + 8*v(TR7_3,VSS) + 16*v(TR7_4,VSS) + 32*v(TR7_5,VSS) + 64*v(TR7_6,VSS))/v(VDD,VSS) - 64) - 1u}
BOUT1 OUT1 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF1,VSS)-0-v(trim1,VSS)) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF1,VSS)-0-v(trim1,VSS))))}
BOUT2 OUT2 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF2,VSS)-0-v(trim2,VSS)) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF2,VSS)-0-v(trim2,VSS))))}
BOUT3 OUT3 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF3,VSS)-shift_na-v(trim3,VSS)) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF3,VSS)-shift_nb-v(trim3,VSS))))}
BOUT4 OUT4 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF4,VSS)-0-v(trim4,VSS)) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF4,VSS)-0-v(trim4,VSS))))}
BOUT5 OUT5 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF5,VSS)-0-v(trim5,VSS)) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF5,VSS)-0-v(trim5,VSS))))}
BOUT6 OUT6 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF6,VSS)-0-v(trim6,VSS)) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF6,VSS)-0-v(trim6,VSS))))}
BOUT7 OUT7 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF7,VSS)-0-v(trim7,VSS)) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF7,VSS)-0-v(trim7,VSS))))}
.ends

* Behavioural halves of the inverter devices, conductances that together make the inverter
* vdd/2 - vdd/2*tanh(4*(input - vdd/2 - inverter_offset)), which crosses VDD/2 where its input is VDD/2 + inverter_offset.
.subckt sky130_fd_pr__nfet_01v8 D G S B w=0 l=0
BCHANNEL D S I={1u*(1 + tanh(4*(v(G,S) - vdd/2 - inverter_offset)))*v(D,S)}
.ends

.subckt sky130_fd_pr__pfet_01v8 D G S B w=0 l=0
BCHANNEL S D I={1u*(1 + tanh(4*(v(S,G) - vdd/2 + inverter_offset)))*v(S,D)}
.ends
