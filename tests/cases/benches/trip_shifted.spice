* behavioural comparators with a set trip shift on one output of each block and channel
* every other output trips exactly at its tap
.subckt cmp_block_p INA INB SELA SELB REF1 REF2 REF3 REF4 REF5 REF6 REF7 REF8 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VDD VSS
BOUT1 OUT1 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF1,VSS)-0) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF1,VSS)-0)))}
BOUT2 OUT2 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF2,VSS)-0) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF2,VSS)-0)))}
BOUT3 OUT3 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF3,VSS)-0) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF3,VSS)-0)))}
BOUT4 OUT4 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF4,VSS)-shift_pa) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF4,VSS)-shift_pb)))}
BOUT5 OUT5 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF5,VSS)-0) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF5,VSS)-0)))}
BOUT6 OUT6 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF6,VSS)-0) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF6,VSS)-0)))}
BOUT7 OUT7 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF7,VSS)-0) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF7,VSS)-0)))}
BOUT8 OUT8 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF8,VSS)-0) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF8,VSS)-0)))}
.ends

.subckt cmp_block_n INA INB SELA SELB REF1 REF2 REF3 REF4 REF5 REF6 REF7 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 VDD VSS
BOUT1 OUT1 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF1,VSS)-0) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF1,VSS)-0)))}
BOUT2 OUT2 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF2,VSS)-0) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF2,VSS)-0)))}
BOUT3 OUT3 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF3,VSS)-shift_na) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF3,VSS)-shift_nb)))}
BOUT4 OUT4 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF4,VSS)-0) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF4,VSS)-0)))}
BOUT5 OUT5 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF5,VSS)-0) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF5,VSS)-0)))}
BOUT6 OUT6 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF6,VSS)-0) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF6,VSS)-0)))}
BOUT7 OUT7 VSS V={vdd/2 + vdd/2*tanh(gain*(v(SELA,VSS)/vdd*(v(INA,VSS)-v(REF7,VSS)-0) + v(SELB,VSS)/vdd*(v(INB,VSS)-v(REF7,VSS)-0)))}
.ends

* Behavioural halves of the inverter devices, conductances that together make the inverter
* vdd/2 - vdd/2*tanh(4*(input - vdd/2 - inverter_offset)), which crosses VDD/2 where its input is VDD/2 + inverter_offset.
.subckt sky130_fd_pr__nfet_01v8 D G S B w=0 l=0
BCHANNEL D S I={1u*(1 + tanh(4*(v(G,S) - vdd/2 - inverter_offset)))*v(D,S)}
.ends

.subckt sky130_fd_pr__pfet_01v8 D G S B w=0 l=0
BCHANNEL S D I={1u*(1 + tanh(4*(v(S,G) - vdd/2 + inverter_offset)))*v(S,D)}
.ends
