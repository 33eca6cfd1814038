* tap selector stand-ins: ideal taps, the selected tap through r16 to r23 onto CALREF, c16 to c23 on each tap pin, and calibration switches of r_switch
* Each switch is a conductance that a control turns on above VDD/2, which unlike ngspice's
* own switch keeps its state in the AC runs.

* taps at k/32 of VDD, or at k/level_divisor of VDD where the parameter is not 32
.subckt ladder TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 VDD VSS
VTAP16 TAP16 VSS {16*vdd/level_divisor}
VTAP17 TAP17 VSS {17*vdd/level_divisor}
VTAP18 TAP18 VSS {18*vdd/level_divisor}
VTAP19 TAP19 VSS {19*vdd/level_divisor}
VTAP20 TAP20 VSS {20*vdd/level_divisor}
VTAP21 TAP21 VSS {21*vdd/level_divisor}
VTAP22 TAP22 VSS {22*vdd/level_divisor}
VTAP23 TAP23 VSS {23*vdd/level_divisor}
.ends

* Tap k passes its resistor while each select bit is high where k - 16 has it set and low elsewhere.
.subckt tap_select TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 S0 S1 S2 CALREF VDD VSS
C16 TAP16 VSS {c16}
C17 TAP17 VSS {c17}
C18 TAP18 VSS {c18}
C19 TAP19 VSS {c19}
C20 TAP20 VSS {c20}
C21 TAP21 VSS {c21}
C22 TAP22 VSS {c22}
C23 TAP23 VSS {c23}
BSELECT16 TAP16 CALREF I = v(TAP16, CALREF) * u(vdd / 2 - v(S2, VSS)) * u(vdd / 2 - v(S1, VSS)) * u(vdd / 2 - v(S0, VSS)) / r16
BSELECT17 TAP17 CALREF I = v(TAP17, CALREF) * u(vdd / 2 - v(S2, VSS)) * u(vdd / 2 - v(S1, VSS)) * u(v(S0, VSS) - vdd / 2) / r17
BSELECT18 TAP18 CALREF I = v(TAP18, CALREF) * u(vdd / 2 - v(S2, VSS)) * u(v(S1, VSS) - vdd / 2) * u(vdd / 2 - v(S0, VSS)) / r18
BSELECT19 TAP19 CALREF I = v(TAP19, CALREF) * u(vdd / 2 - v(S2, VSS)) * u(v(S1, VSS) - vdd / 2) * u(v(S0, VSS) - vdd / 2) / r19
BSELECT20 TAP20 CALREF I = v(TAP20, CALREF) * u(v(S2, VSS) - vdd / 2) * u(vdd / 2 - v(S1, VSS)) * u(vdd / 2 - v(S0, VSS)) / r20
BSELECT21 TAP21 CALREF I = v(TAP21, CALREF) * u(v(S2, VSS) - vdd / 2) * u(vdd / 2 - v(S1, VSS)) * u(v(S0, VSS) - vdd / 2) / r21
BSELECT22 TAP22 CALREF I = v(TAP22, CALREF) * u(v(S2, VSS) - vdd / 2) * u(v(S1, VSS) - vdd / 2) * u(vdd / 2 - v(S0, VSS)) / r22
BSELECT23 TAP23 CALREF I = v(TAP23, CALREF) * u(v(S2, VSS) - vdd / 2) * u(v(S1, VSS) - vdd / 2) * u(v(S0, VSS) - vdd / 2) / r23
.ends

* a calibration switch alone, closed while CPHI is high
.subckt track_hold VIN CALREF PHI PHIB CPHI CPHIB HOLD VDD VSS
BSWITCH CALREF HOLD I = v(CALREF, HOLD) * u(v(CPHI, VSS) - vdd / 2) / r_switch
.ends
