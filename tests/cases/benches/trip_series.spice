* behavioural comparators whose block P reads channel A's input through a source of series volts, positive at the gate,
* so that on channel A every branch of block P trips early by series and every other branch trips at its tap
.subckt cmp_block_p INA INB SELA SELB REF1 REF2 REF3 REF4 REF5 REF6 REF7 REF8 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VDD VSS
VSERIES GATEA INA {series}
BHELD held VSS V={(v(SELA,VSS)*v(GATEA,VSS) + v(SELB,VSS)*v(INB,VSS))/v(VDD,VSS)}
BOUT1 OUT1 VSS V={vdd/2 + vdd/2*tanh(gain*(v(held,VSS) - v(REF1,VSS)))}
BOUT2 OUT2 VSS V={vdd/2 + vdd/2*tanh(gain*(v(held,VSS) - v(REF2,VSS)))}
BOUT3 OUT3 VSS V={vdd/2 + vdd/2*tanh(gain*(v(held,VSS) - v(REF3,VSS)))}
BOUT4 OUT4 VSS V={vdd/2 + vdd/2*tanh(gain*(v(held,VSS) - v(REF4,VSS)))}
BOUT5 OUT5 VSS V={vdd/2 + vdd/2*tanh(gain*(v(held,VSS) - v(REF5,VSS)))}
BOUT6 OUT6 VSS V={vdd/2 + vdd/2*tanh(gain*(v(held,VSS) - v(REF6,VSS)))}
BOUT7 OUT7 VSS V={vdd/2 + vdd/2*tanh(gain*(v(held,VSS) - v(REF7,VSS)))}
BOUT8 OUT8 VSS V={vdd/2 + vdd/2*tanh(gain*(v(held,VSS) - v(REF8,VSS)))}
.ends

.subckt cmp_block_n INA INB SELA SELB REF1 REF2 REF3 REF4 REF5 REF6 REF7 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 VDD VSS
BHELD held VSS V={(v(SELA,VSS)*v(INA,VSS) + v(SELB,VSS)*v(INB,VSS))/v(VDD,VSS)}
BOUT1 OUT1 VSS V={vdd/2 + vdd/2*tanh(gain*(v(held,VSS) - v(REF1,VSS)))}
BOUT2 OUT2 VSS V={vdd/2 + vdd/2*tanh(gain*(v(held,VSS) - v(REF2,VSS)))}
BOUT3 OUT3 VSS V={vdd/2 + vdd/2*tanh(gain*(v(held,VSS) - v(REF3,VSS)))}
BOUT4 OUT4 VSS V={vdd/2 + vdd/2*tanh(gain*(v(held,VSS) - v(REF4,VSS)))}
BOUT5 OUT5 VSS V={vdd/2 + vdd/2*tanh(gain*(v(held,VSS) - v(REF5,VSS)))}
BOUT6 OUT6 VSS V={vdd/2 + vdd/2*tanh(gain*(v(held,VSS) - v(REF6,VSS)))}
BOUT7 OUT7 VSS V={vdd/2 + vdd/2*tanh(gain*(v(held,VSS) - v(REF7,VSS)))}
.ends
