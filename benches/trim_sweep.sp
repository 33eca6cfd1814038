comparator block trip points at every trim code of four branches, written by benches/trim_sweep.py
.option rshunt=1e12
.include ../build/schematics/cmp_block_p.spice
.include ../build/schematics/cmp_block_n.spice

.subckt shaping_inverter in out vdd
XN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

VDD vdd 0 {vdd}
VA ina 0 {vdd / 2}
VB inb 0 {vdd / 2}
VSELA sela 0 {vdd}
VSELB selb 0 0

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

* trim bits
VTRP1_0 trp1_0 0 0
VTRP1_1 trp1_1 0 0
VTRP1_2 trp1_2 0 0
VTRP1_3 trp1_3 0 0
VTRP1_4 trp1_4 0 0
VTRP1_5 trp1_5 0 0
VTRP1_6 trp1_6 0 {vdd}
VTRP2_0 trp2_0 0 0
VTRP2_1 trp2_1 0 0
VTRP2_2 trp2_2 0 0
VTRP2_3 trp2_3 0 0
VTRP2_4 trp2_4 0 0
VTRP2_5 trp2_5 0 0
VTRP2_6 trp2_6 0 {vdd}
VTRP3_0 trp3_0 0 0
VTRP3_1 trp3_1 0 0
VTRP3_2 trp3_2 0 0
VTRP3_3 trp3_3 0 0
VTRP3_4 trp3_4 0 0
VTRP3_5 trp3_5 0 0
VTRP3_6 trp3_6 0 {vdd}
VTRP4_0 trp4_0 0 0
VTRP4_1 trp4_1 0 0
VTRP4_2 trp4_2 0 0
VTRP4_3 trp4_3 0 0
VTRP4_4 trp4_4 0 0
VTRP4_5 trp4_5 0 0
VTRP4_6 trp4_6 0 {vdd}
VTRP5_0 trp5_0 0 0
VTRP5_1 trp5_1 0 0
VTRP5_2 trp5_2 0 0
VTRP5_3 trp5_3 0 0
VTRP5_4 trp5_4 0 0
VTRP5_5 trp5_5 0 0
VTRP5_6 trp5_6 0 {vdd}
VTRP6_0 trp6_0 0 0
VTRP6_1 trp6_1 0 0
VTRP6_2 trp6_2 0 0
VTRP6_3 trp6_3 0 0
VTRP6_4 trp6_4 0 0
VTRP6_5 trp6_5 0 0
VTRP6_6 trp6_6 0 {vdd}
VTRP7_0 trp7_0 0 0
VTRP7_1 trp7_1 0 0
VTRP7_2 trp7_2 0 0
VTRP7_3 trp7_3 0 0
VTRP7_4 trp7_4 0 0
VTRP7_5 trp7_5 0 0
VTRP7_6 trp7_6 0 {vdd}
VTRP8_0 trp8_0 0 0
VTRP8_1 trp8_1 0 0
VTRP8_2 trp8_2 0 0
VTRP8_3 trp8_3 0 0
VTRP8_4 trp8_4 0 0
VTRP8_5 trp8_5 0 0
VTRP8_6 trp8_6 0 {vdd}
VTRN1_0 trn1_0 0 0
VTRN1_1 trn1_1 0 0
VTRN1_2 trn1_2 0 0
VTRN1_3 trn1_3 0 0
VTRN1_4 trn1_4 0 0
VTRN1_5 trn1_5 0 0
VTRN1_6 trn1_6 0 {vdd}
VTRN2_0 trn2_0 0 0
VTRN2_1 trn2_1 0 0
VTRN2_2 trn2_2 0 0
VTRN2_3 trn2_3 0 0
VTRN2_4 trn2_4 0 0
VTRN2_5 trn2_5 0 0
VTRN2_6 trn2_6 0 {vdd}
VTRN3_0 trn3_0 0 0
VTRN3_1 trn3_1 0 0
VTRN3_2 trn3_2 0 0
VTRN3_3 trn3_3 0 0
VTRN3_4 trn3_4 0 0
VTRN3_5 trn3_5 0 0
VTRN3_6 trn3_6 0 {vdd}
VTRN4_0 trn4_0 0 0
VTRN4_1 trn4_1 0 0
VTRN4_2 trn4_2 0 0
VTRN4_3 trn4_3 0 0
VTRN4_4 trn4_4 0 0
VTRN4_5 trn4_5 0 0
VTRN4_6 trn4_6 0 {vdd}
VTRN5_0 trn5_0 0 0
VTRN5_1 trn5_1 0 0
VTRN5_2 trn5_2 0 0
VTRN5_3 trn5_3 0 0
VTRN5_4 trn5_4 0 0
VTRN5_5 trn5_5 0 0
VTRN5_6 trn5_6 0 {vdd}
VTRN6_0 trn6_0 0 0
VTRN6_1 trn6_1 0 0
VTRN6_2 trn6_2 0 0
VTRN6_3 trn6_3 0 0
VTRN6_4 trn6_4 0 0
VTRN6_5 trn6_5 0 0
VTRN6_6 trn6_6 0 {vdd}
VTRN7_0 trn7_0 0 0
VTRN7_1 trn7_1 0 0
VTRN7_2 trn7_2 0 0
VTRN7_3 trn7_3 0 0
VTRN7_4 trn7_4 0 0
VTRN7_5 trn7_5 0 0
VTRN7_6 trn7_6 0 {vdd}

XP ina inb sela selb rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 trp1_0 trp1_1 trp1_2 trp1_3 trp1_4 trp1_5 trp1_6 trp2_0 trp2_1 trp2_2 trp2_3 trp2_4 trp2_5 trp2_6 trp3_0 trp3_1 trp3_2 trp3_3 trp3_4 trp3_5 trp3_6 trp4_0 trp4_1 trp4_2 trp4_3 trp4_4 trp4_5 trp4_6 trp5_0 trp5_1 trp5_2 trp5_3 trp5_4 trp5_5 trp5_6 trp6_0 trp6_1 trp6_2 trp6_3 trp6_4 trp6_5 trp6_6 trp7_0 trp7_1 trp7_2 trp7_3 trp7_4 trp7_5 trp7_6 trp8_0 trp8_1 trp8_2 trp8_3 trp8_4 trp8_5 trp8_6 p1 p2 p3 p4 p5 p6 p7 p8 vdd 0 cmp_block_p
XN ina inb sela selb rn1 rn2 rn3 rn4 rn5 rn6 rn7 trn1_0 trn1_1 trn1_2 trn1_3 trn1_4 trn1_5 trn1_6 trn2_0 trn2_1 trn2_2 trn2_3 trn2_4 trn2_5 trn2_6 trn3_0 trn3_1 trn3_2 trn3_3 trn3_4 trn3_5 trn3_6 trn4_0 trn4_1 trn4_2 trn4_3 trn4_4 trn4_5 trn4_6 trn5_0 trn5_1 trn5_2 trn5_3 trn5_4 trn5_5 trn5_6 trn6_0 trn6_1 trn6_2 trn6_3 trn6_4 trn6_5 trn6_6 trn7_0 trn7_1 trn7_2 trn7_3 trn7_4 trn7_5 trn7_6 n1 n2 n3 n4 n5 n6 n7 vdd 0 cmp_block_n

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
op
let volts = v(vdd)
alter vsela dc = $&volts
alter vselb dc = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100 101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120 121 122 123 124 125 126 127
  op
  let bit = floor($code / 2^0) - 2 * floor($code / 2^1)
  let value = bit * v(vdd)
  alter vtrp1_0 dc = $&value
  let bit = floor($code / 2^1) - 2 * floor($code / 2^2)
  let value = bit * v(vdd)
  alter vtrp1_1 dc = $&value
  let bit = floor($code / 2^2) - 2 * floor($code / 2^3)
  let value = bit * v(vdd)
  alter vtrp1_2 dc = $&value
  let bit = floor($code / 2^3) - 2 * floor($code / 2^4)
  let value = bit * v(vdd)
  alter vtrp1_3 dc = $&value
  let bit = floor($code / 2^4) - 2 * floor($code / 2^5)
  let value = bit * v(vdd)
  alter vtrp1_4 dc = $&value
  let bit = floor($code / 2^5) - 2 * floor($code / 2^6)
  let value = bit * v(vdd)
  alter vtrp1_5 dc = $&value
  let bit = floor($code / 2^6) - 2 * floor($code / 2^7)
  let value = bit * v(vdd)
  alter vtrp1_6 dc = $&value
  let bit = floor($code / 2^0) - 2 * floor($code / 2^1)
  let value = bit * v(vdd)
  alter vtrp8_0 dc = $&value
  let bit = floor($code / 2^1) - 2 * floor($code / 2^2)
  let value = bit * v(vdd)
  alter vtrp8_1 dc = $&value
  let bit = floor($code / 2^2) - 2 * floor($code / 2^3)
  let value = bit * v(vdd)
  alter vtrp8_2 dc = $&value
  let bit = floor($code / 2^3) - 2 * floor($code / 2^4)
  let value = bit * v(vdd)
  alter vtrp8_3 dc = $&value
  let bit = floor($code / 2^4) - 2 * floor($code / 2^5)
  let value = bit * v(vdd)
  alter vtrp8_4 dc = $&value
  let bit = floor($code / 2^5) - 2 * floor($code / 2^6)
  let value = bit * v(vdd)
  alter vtrp8_5 dc = $&value
  let bit = floor($code / 2^6) - 2 * floor($code / 2^7)
  let value = bit * v(vdd)
  alter vtrp8_6 dc = $&value
  let bit = floor($code / 2^0) - 2 * floor($code / 2^1)
  let value = bit * v(vdd)
  alter vtrn1_0 dc = $&value
  let bit = floor($code / 2^1) - 2 * floor($code / 2^2)
  let value = bit * v(vdd)
  alter vtrn1_1 dc = $&value
  let bit = floor($code / 2^2) - 2 * floor($code / 2^3)
  let value = bit * v(vdd)
  alter vtrn1_2 dc = $&value
  let bit = floor($code / 2^3) - 2 * floor($code / 2^4)
  let value = bit * v(vdd)
  alter vtrn1_3 dc = $&value
  let bit = floor($code / 2^4) - 2 * floor($code / 2^5)
  let value = bit * v(vdd)
  alter vtrn1_4 dc = $&value
  let bit = floor($code / 2^5) - 2 * floor($code / 2^6)
  let value = bit * v(vdd)
  alter vtrn1_5 dc = $&value
  let bit = floor($code / 2^6) - 2 * floor($code / 2^7)
  let value = bit * v(vdd)
  alter vtrn1_6 dc = $&value
  let bit = floor($code / 2^0) - 2 * floor($code / 2^1)
  let value = bit * v(vdd)
  alter vtrn7_0 dc = $&value
  let bit = floor($code / 2^1) - 2 * floor($code / 2^2)
  let value = bit * v(vdd)
  alter vtrn7_1 dc = $&value
  let bit = floor($code / 2^2) - 2 * floor($code / 2^3)
  let value = bit * v(vdd)
  alter vtrn7_2 dc = $&value
  let bit = floor($code / 2^3) - 2 * floor($code / 2^4)
  let value = bit * v(vdd)
  alter vtrn7_3 dc = $&value
  let bit = floor($code / 2^4) - 2 * floor($code / 2^5)
  let value = bit * v(vdd)
  alter vtrn7_4 dc = $&value
  let bit = floor($code / 2^5) - 2 * floor($code / 2^6)
  let value = bit * v(vdd)
  alter vtrn7_5 dc = $&value
  let bit = floor($code / 2^6) - 2 * floor($code / 2^7)
  let value = bit * v(vdd)
  alter vtrn7_6 dc = $&value
  dc VA 0.7 1.6 5m
  wrdata code{$code}.txt v(p1) v(p8) v(n1) v(n7)
  destroy all
end
.endc
.end
