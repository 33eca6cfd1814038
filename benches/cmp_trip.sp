comparator block trip points, a DC sweep of each channel's input
.param other={vdd / 2} channel_a=1
.include ../build/schematics/cmp_block_p.spice
.include ../build/schematics/cmp_block_n.spice

.subckt shaping_inverter in out vdd
XN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

VDD vdd 0 {vdd}
VA ina 0 {other}
VB inb 0 {other}
VSELA sela 0 {vdd * channel_a}
VSELB selb 0 {vdd * (1 - channel_a)}

* ladder taps
VRP1 rp1 0 {vdd * 16 / 32}
VRP2 rp2 0 {vdd * 17 / 32}
VRP3 rp3 0 {vdd * 18 / 32}
VRP4 rp4 0 {vdd * 19 / 32}
VRP5 rp5 0 {vdd * 20 / 32}
VRP6 rp6 0 {vdd * 21 / 32}
VRP7 rp7 0 {vdd * 22 / 32}
VRP8 rp8 0 {vdd * 23 / 32}
VRN1 rn1 0 {vdd * 17 / 32}
VRN2 rn2 0 {vdd * 18 / 32}
VRN3 rn3 0 {vdd * 19 / 32}
VRN4 rn4 0 {vdd * 20 / 32}
VRN5 rn5 0 {vdd * 21 / 32}
VRN6 rn6 0 {vdd * 22 / 32}
VRN7 rn7 0 {vdd * 23 / 32}

XP ina inb sela selb rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 p1 p2 p3 p4 p5 p6 p7 p8 vdd 0 cmp_block_p
XN ina inb sela selb rn1 rn2 rn3 rn4 rn5 rn6 rn7 n1 n2 n3 n4 n5 n6 n7 vdd 0 cmp_block_n

* first shaping inverter on each output
XIP1 p1 ip1 vdd shaping_inverter
XIP2 p2 ip2 vdd shaping_inverter
XIP3 p3 ip3 vdd shaping_inverter
XIP4 p4 ip4 vdd shaping_inverter
XIP5 p5 ip5 vdd shaping_inverter
XIP6 p6 ip6 vdd shaping_inverter
XIP7 p7 ip7 vdd shaping_inverter
XIP8 p8 ip8 vdd shaping_inverter
XIN1 n1 in1 vdd shaping_inverter
XIN2 n2 in2 vdd shaping_inverter
XIN3 n3 in3 vdd shaping_inverter
XIN4 n4 in4 vdd shaping_inverter
XIN5 n5 in5 vdd shaping_inverter
XIN6 n6 in6 vdd shaping_inverter
XIN7 n7 in7 vdd shaping_inverter

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc VA 0.8 1.4 0.5m
wrdata trip_a.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(ip1) v(ip2) v(ip3) v(ip4) v(ip5) v(ip6) v(ip7) v(ip8) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
alterparam channel_a=0
reset
dc VB 0.8 1.4 0.5m
wrdata trip_b.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(ip1) v(ip2) v(ip3) v(ip4) v(ip5) v(ip6) v(ip7) v(ip8) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
.endc
.end
