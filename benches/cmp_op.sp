comparator block operating points at the trip point of each branch
.include ../build/schematics/cmp_block_p.spice

VDD vdd 0 {vdd}
VSEL sel 0 {vdd}
VMID mid 0 {vdd / 2}
VLOW low 0 {vdd / 4}

* ladder taps
VR1 r1 0 {vdd * 16 / 32}
VR2 r2 0 {vdd * 17 / 32}
VR3 r3 0 {vdd * 18 / 32}
VR4 r4 0 {vdd * 19 / 32}
VR5 r5 0 {vdd * 20 / 32}
VR6 r6 0 {vdd * 21 / 32}
VR7 r7 0 {vdd * 22 / 32}
VR8 r8 0 {vdd * 23 / 32}

* input at the tap of branch k, outputs free
* every trim at its middle code, bit 6 high and the rest low
XT1 r1 mid sel 0 r1 r2 r3 r4 r5 r6 r7 r8 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t1_8 vdd 0 cmp_block_p
XT2 r2 mid sel 0 r1 r2 r3 r4 r5 r6 r7 r8 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7 t2_8 vdd 0 cmp_block_p
XT3 r3 mid sel 0 r1 r2 r3 r4 r5 r6 r7 r8 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 t3_7 t3_8 vdd 0 cmp_block_p
XT4 r4 mid sel 0 r1 r2 r3 r4 r5 r6 r7 r8 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd t4_1 t4_2 t4_3 t4_4 t4_5 t4_6 t4_7 t4_8 vdd 0 cmp_block_p
XT5 r5 mid sel 0 r1 r2 r3 r4 r5 r6 r7 r8 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd t5_1 t5_2 t5_3 t5_4 t5_5 t5_6 t5_7 t5_8 vdd 0 cmp_block_p
XT6 r6 mid sel 0 r1 r2 r3 r4 r5 r6 r7 r8 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd t6_1 t6_2 t6_3 t6_4 t6_5 t6_6 t6_7 t6_8 vdd 0 cmp_block_p
XT7 r7 mid sel 0 r1 r2 r3 r4 r5 r6 r7 r8 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd t7_1 t7_2 t7_3 t7_4 t7_5 t7_6 t7_7 t7_8 vdd 0 cmp_block_p
XT8 r8 mid sel 0 r1 r2 r3 r4 r5 r6 r7 r8 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd t8_1 t8_2 t8_3 t8_4 t8_5 t8_6 t8_7 t8_8 vdd 0 cmp_block_p

* input far below every tap, output k held at VDD/2, so its source carries the reference current
XC1 low low sel 0 r1 r2 r3 r4 r5 r6 r7 r8 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd f1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 vdd 0 cmp_block_p
VF1 f1 mid 0
XC2 low low sel 0 r1 r2 r3 r4 r5 r6 r7 r8 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd c2_1 f2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 vdd 0 cmp_block_p
VF2 f2 mid 0
XC3 low low sel 0 r1 r2 r3 r4 r5 r6 r7 r8 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd c3_1 c3_2 f3 c3_4 c3_5 c3_6 c3_7 c3_8 vdd 0 cmp_block_p
VF3 f3 mid 0
XC4 low low sel 0 r1 r2 r3 r4 r5 r6 r7 r8 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd c4_1 c4_2 c4_3 f4 c4_5 c4_6 c4_7 c4_8 vdd 0 cmp_block_p
VF4 f4 mid 0
XC5 low low sel 0 r1 r2 r3 r4 r5 r6 r7 r8 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd c5_1 c5_2 c5_3 c5_4 f5 c5_6 c5_7 c5_8 vdd 0 cmp_block_p
VF5 f5 mid 0
XC6 low low sel 0 r1 r2 r3 r4 r5 r6 r7 r8 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd c6_1 c6_2 c6_3 c6_4 c6_5 f6 c6_7 c6_8 vdd 0 cmp_block_p
VF6 f6 mid 0
XC7 low low sel 0 r1 r2 r3 r4 r5 r6 r7 r8 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd c7_1 c7_2 c7_3 c7_4 c7_5 c7_6 f7 c7_8 vdd 0 cmp_block_p
VF7 f7 mid 0
XC8 low low sel 0 r1 r2 r3 r4 r5 r6 r7 r8 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd c8_1 c8_2 c8_3 c8_4 c8_5 c8_6 c8_7 f8 vdd 0 cmp_block_p
VF8 f8 mid 0

.control
option numdgt=6
op

* overdrive of the input transistor at the middle tap
let margin = 1000 * (v(r1) - @m.xt1.xmina1.msky130_fd_pr__nfet_01v8[vth])
echo "overdrive_margin_mv = $&margin"

* diode voltage at the nearest and farthest trip points
let volts = 1000 * (v(vdd) - v(xt1.mir))
echo "branch1_diode_vsg_mv = $&volts"
let volts = 1000 * (v(vdd) - v(xt8.mir))
echo "branch8_diode_vsg_mv = $&volts"

* branch current at the trip point
let current = -1e6 * i(vf1)
echo "branch1_ua = $&current"
let current = -1e6 * i(vf2)
echo "branch2_ua = $&current"
let current = -1e6 * i(vf3)
echo "branch3_ua = $&current"
let current = -1e6 * i(vf4)
echo "branch4_ua = $&current"
let current = -1e6 * i(vf5)
echo "branch5_ua = $&current"
let current = -1e6 * i(vf6)
echo "branch6_ua = $&current"
let current = -1e6 * i(vf7)
echo "branch7_ua = $&current"
let current = -1e6 * i(vf8)
echo "branch8_ua = $&current"

* saturation margins at the trip point of the nearest and farthest taps
let margin = 1000 * (v(mid) - @m.xt1.xmn1_1.msky130_fd_pr__nfet_01v8[vdsat])
echo "branch1_ref_sat_mv = $&margin"
let margin = 1000 * (v(mid) - abs(@m.xt1.xmp1_1_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "branch1_mirror_sat_mv = $&margin"
let margin = 1000 * (v(xt1.da) - @m.xt1.xmina1.msky130_fd_pr__nfet_01v8[vdsat])
echo "branch1_input_sat_mv = $&margin"
let margin = 1000 * (v(mid) - @m.xt8.xmn8_1.msky130_fd_pr__nfet_01v8[vdsat])
echo "branch8_ref_sat_mv = $&margin"
let margin = 1000 * (v(mid) - abs(@m.xt8.xmp8_1_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "branch8_mirror_sat_mv = $&margin"
let margin = 1000 * (v(xt8.da) - @m.xt8.xmina1.msky130_fd_pr__nfet_01v8[vdsat])
echo "branch8_input_sat_mv = $&margin"
.endc
.end
