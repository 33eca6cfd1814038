comparator block trip points after the trim search, a DC sweep of each channel's input, written by benches/trip_deck.py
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
* trim search, each branch's bits from the most significant on each channel, then their mean loaded
op
let half = v(vdd) / 2
set half = "$&half"
let high = v(vdd)
set high = "$&high"
let start = v(vdd) * 16 / 32
set start = "$&start"
let stop = v(vdd) * 23 / 32
set stop = "$&stop"
let step = v(vdd) / 32
set step = "$&step"
* channel a
op
let volts = v(vdd)
alter vsela dc = $&volts
alter vselb dc = 0
let volts = v(vdd) / 2
alter vb dc = $&volts
set code_p1 = 0
set code_p2 = 0
set code_p3 = 0
set code_p4 = 0
set code_p5 = 0
set code_p6 = 0
set code_p7 = 0
set code_p8 = 0
set code_n1 = 0
set code_n2 = 0
set code_n3 = 0
set code_n4 = 0
set code_n5 = 0
set code_n6 = 0
set code_n7 = 0
alter vtrp1_0 dc = 0
alter vtrp1_1 dc = 0
alter vtrp1_2 dc = 0
alter vtrp1_3 dc = 0
alter vtrp1_4 dc = 0
alter vtrp1_5 dc = 0
alter vtrp1_6 dc = 0
alter vtrp2_0 dc = 0
alter vtrp2_1 dc = 0
alter vtrp2_2 dc = 0
alter vtrp2_3 dc = 0
alter vtrp2_4 dc = 0
alter vtrp2_5 dc = 0
alter vtrp2_6 dc = 0
alter vtrp3_0 dc = 0
alter vtrp3_1 dc = 0
alter vtrp3_2 dc = 0
alter vtrp3_3 dc = 0
alter vtrp3_4 dc = 0
alter vtrp3_5 dc = 0
alter vtrp3_6 dc = 0
alter vtrp4_0 dc = 0
alter vtrp4_1 dc = 0
alter vtrp4_2 dc = 0
alter vtrp4_3 dc = 0
alter vtrp4_4 dc = 0
alter vtrp4_5 dc = 0
alter vtrp4_6 dc = 0
alter vtrp5_0 dc = 0
alter vtrp5_1 dc = 0
alter vtrp5_2 dc = 0
alter vtrp5_3 dc = 0
alter vtrp5_4 dc = 0
alter vtrp5_5 dc = 0
alter vtrp5_6 dc = 0
alter vtrp6_0 dc = 0
alter vtrp6_1 dc = 0
alter vtrp6_2 dc = 0
alter vtrp6_3 dc = 0
alter vtrp6_4 dc = 0
alter vtrp6_5 dc = 0
alter vtrp6_6 dc = 0
alter vtrp7_0 dc = 0
alter vtrp7_1 dc = 0
alter vtrp7_2 dc = 0
alter vtrp7_3 dc = 0
alter vtrp7_4 dc = 0
alter vtrp7_5 dc = 0
alter vtrp7_6 dc = 0
alter vtrp8_0 dc = 0
alter vtrp8_1 dc = 0
alter vtrp8_2 dc = 0
alter vtrp8_3 dc = 0
alter vtrp8_4 dc = 0
alter vtrp8_5 dc = 0
alter vtrp8_6 dc = 0
alter vtrn1_0 dc = 0
alter vtrn1_1 dc = 0
alter vtrn1_2 dc = 0
alter vtrn1_3 dc = 0
alter vtrn1_4 dc = 0
alter vtrn1_5 dc = 0
alter vtrn1_6 dc = 0
alter vtrn2_0 dc = 0
alter vtrn2_1 dc = 0
alter vtrn2_2 dc = 0
alter vtrn2_3 dc = 0
alter vtrn2_4 dc = 0
alter vtrn2_5 dc = 0
alter vtrn2_6 dc = 0
alter vtrn3_0 dc = 0
alter vtrn3_1 dc = 0
alter vtrn3_2 dc = 0
alter vtrn3_3 dc = 0
alter vtrn3_4 dc = 0
alter vtrn3_5 dc = 0
alter vtrn3_6 dc = 0
alter vtrn4_0 dc = 0
alter vtrn4_1 dc = 0
alter vtrn4_2 dc = 0
alter vtrn4_3 dc = 0
alter vtrn4_4 dc = 0
alter vtrn4_5 dc = 0
alter vtrn4_6 dc = 0
alter vtrn5_0 dc = 0
alter vtrn5_1 dc = 0
alter vtrn5_2 dc = 0
alter vtrn5_3 dc = 0
alter vtrn5_4 dc = 0
alter vtrn5_5 dc = 0
alter vtrn5_6 dc = 0
alter vtrn6_0 dc = 0
alter vtrn6_1 dc = 0
alter vtrn6_2 dc = 0
alter vtrn6_3 dc = 0
alter vtrn6_4 dc = 0
alter vtrn6_5 dc = 0
alter vtrn6_6 dc = 0
alter vtrn7_0 dc = 0
alter vtrn7_1 dc = 0
alter vtrn7_2 dc = 0
alter vtrn7_3 dc = 0
alter vtrn7_4 dc = 0
alter vtrn7_5 dc = 0
alter vtrn7_6 dc = 0
foreach j 6 5 4 3 2 1 0
  alter vtrp1_{$j} dc = $high
  alter vtrp2_{$j} dc = $high
  alter vtrp3_{$j} dc = $high
  alter vtrp4_{$j} dc = $high
  alter vtrp5_{$j} dc = $high
  alter vtrp6_{$j} dc = $high
  alter vtrp7_{$j} dc = $high
  alter vtrp8_{$j} dc = $high
  alter vtrn1_{$j} dc = $high
  alter vtrn2_{$j} dc = $high
  alter vtrn3_{$j} dc = $high
  alter vtrn4_{$j} dc = $high
  alter vtrn5_{$j} dc = $high
  alter vtrn6_{$j} dc = $high
  alter vtrn7_{$j} dc = $high
  dc va $start $stop $step
  if v(p1)[0] < $half
    alter vtrp1_{$j} dc = 0
  else
    let sum = $code_p1 + 2^$j
    set code_p1 = "$&sum"
  end
  if v(p2)[1] < $half
    alter vtrp2_{$j} dc = 0
  else
    let sum = $code_p2 + 2^$j
    set code_p2 = "$&sum"
  end
  if v(n1)[1] < $half
    alter vtrn1_{$j} dc = 0
  else
    let sum = $code_n1 + 2^$j
    set code_n1 = "$&sum"
  end
  if v(p3)[2] < $half
    alter vtrp3_{$j} dc = 0
  else
    let sum = $code_p3 + 2^$j
    set code_p3 = "$&sum"
  end
  if v(n2)[2] < $half
    alter vtrn2_{$j} dc = 0
  else
    let sum = $code_n2 + 2^$j
    set code_n2 = "$&sum"
  end
  if v(p4)[3] < $half
    alter vtrp4_{$j} dc = 0
  else
    let sum = $code_p4 + 2^$j
    set code_p4 = "$&sum"
  end
  if v(n3)[3] < $half
    alter vtrn3_{$j} dc = 0
  else
    let sum = $code_n3 + 2^$j
    set code_n3 = "$&sum"
  end
  if v(p5)[4] < $half
    alter vtrp5_{$j} dc = 0
  else
    let sum = $code_p5 + 2^$j
    set code_p5 = "$&sum"
  end
  if v(n4)[4] < $half
    alter vtrn4_{$j} dc = 0
  else
    let sum = $code_n4 + 2^$j
    set code_n4 = "$&sum"
  end
  if v(p6)[5] < $half
    alter vtrp6_{$j} dc = 0
  else
    let sum = $code_p6 + 2^$j
    set code_p6 = "$&sum"
  end
  if v(n5)[5] < $half
    alter vtrn5_{$j} dc = 0
  else
    let sum = $code_n5 + 2^$j
    set code_n5 = "$&sum"
  end
  if v(p7)[6] < $half
    alter vtrp7_{$j} dc = 0
  else
    let sum = $code_p7 + 2^$j
    set code_p7 = "$&sum"
  end
  if v(n6)[6] < $half
    alter vtrn6_{$j} dc = 0
  else
    let sum = $code_n6 + 2^$j
    set code_n6 = "$&sum"
  end
  if v(p8)[7] < $half
    alter vtrp8_{$j} dc = 0
  else
    let sum = $code_p8 + 2^$j
    set code_p8 = "$&sum"
  end
  if v(n7)[7] < $half
    alter vtrn7_{$j} dc = 0
  else
    let sum = $code_n7 + 2^$j
    set code_n7 = "$&sum"
  end
end
set a_p1 = $code_p1
set a_p2 = $code_p2
set a_p3 = $code_p3
set a_p4 = $code_p4
set a_p5 = $code_p5
set a_p6 = $code_p6
set a_p7 = $code_p7
set a_p8 = $code_p8
set a_n1 = $code_n1
set a_n2 = $code_n2
set a_n3 = $code_n3
set a_n4 = $code_n4
set a_n5 = $code_n5
set a_n6 = $code_n6
set a_n7 = $code_n7
* channel b
op
let volts = v(vdd)
alter vselb dc = $&volts
alter vsela dc = 0
let volts = v(vdd) / 2
alter va dc = $&volts
set code_p1 = 0
set code_p2 = 0
set code_p3 = 0
set code_p4 = 0
set code_p5 = 0
set code_p6 = 0
set code_p7 = 0
set code_p8 = 0
set code_n1 = 0
set code_n2 = 0
set code_n3 = 0
set code_n4 = 0
set code_n5 = 0
set code_n6 = 0
set code_n7 = 0
alter vtrp1_0 dc = 0
alter vtrp1_1 dc = 0
alter vtrp1_2 dc = 0
alter vtrp1_3 dc = 0
alter vtrp1_4 dc = 0
alter vtrp1_5 dc = 0
alter vtrp1_6 dc = 0
alter vtrp2_0 dc = 0
alter vtrp2_1 dc = 0
alter vtrp2_2 dc = 0
alter vtrp2_3 dc = 0
alter vtrp2_4 dc = 0
alter vtrp2_5 dc = 0
alter vtrp2_6 dc = 0
alter vtrp3_0 dc = 0
alter vtrp3_1 dc = 0
alter vtrp3_2 dc = 0
alter vtrp3_3 dc = 0
alter vtrp3_4 dc = 0
alter vtrp3_5 dc = 0
alter vtrp3_6 dc = 0
alter vtrp4_0 dc = 0
alter vtrp4_1 dc = 0
alter vtrp4_2 dc = 0
alter vtrp4_3 dc = 0
alter vtrp4_4 dc = 0
alter vtrp4_5 dc = 0
alter vtrp4_6 dc = 0
alter vtrp5_0 dc = 0
alter vtrp5_1 dc = 0
alter vtrp5_2 dc = 0
alter vtrp5_3 dc = 0
alter vtrp5_4 dc = 0
alter vtrp5_5 dc = 0
alter vtrp5_6 dc = 0
alter vtrp6_0 dc = 0
alter vtrp6_1 dc = 0
alter vtrp6_2 dc = 0
alter vtrp6_3 dc = 0
alter vtrp6_4 dc = 0
alter vtrp6_5 dc = 0
alter vtrp6_6 dc = 0
alter vtrp7_0 dc = 0
alter vtrp7_1 dc = 0
alter vtrp7_2 dc = 0
alter vtrp7_3 dc = 0
alter vtrp7_4 dc = 0
alter vtrp7_5 dc = 0
alter vtrp7_6 dc = 0
alter vtrp8_0 dc = 0
alter vtrp8_1 dc = 0
alter vtrp8_2 dc = 0
alter vtrp8_3 dc = 0
alter vtrp8_4 dc = 0
alter vtrp8_5 dc = 0
alter vtrp8_6 dc = 0
alter vtrn1_0 dc = 0
alter vtrn1_1 dc = 0
alter vtrn1_2 dc = 0
alter vtrn1_3 dc = 0
alter vtrn1_4 dc = 0
alter vtrn1_5 dc = 0
alter vtrn1_6 dc = 0
alter vtrn2_0 dc = 0
alter vtrn2_1 dc = 0
alter vtrn2_2 dc = 0
alter vtrn2_3 dc = 0
alter vtrn2_4 dc = 0
alter vtrn2_5 dc = 0
alter vtrn2_6 dc = 0
alter vtrn3_0 dc = 0
alter vtrn3_1 dc = 0
alter vtrn3_2 dc = 0
alter vtrn3_3 dc = 0
alter vtrn3_4 dc = 0
alter vtrn3_5 dc = 0
alter vtrn3_6 dc = 0
alter vtrn4_0 dc = 0
alter vtrn4_1 dc = 0
alter vtrn4_2 dc = 0
alter vtrn4_3 dc = 0
alter vtrn4_4 dc = 0
alter vtrn4_5 dc = 0
alter vtrn4_6 dc = 0
alter vtrn5_0 dc = 0
alter vtrn5_1 dc = 0
alter vtrn5_2 dc = 0
alter vtrn5_3 dc = 0
alter vtrn5_4 dc = 0
alter vtrn5_5 dc = 0
alter vtrn5_6 dc = 0
alter vtrn6_0 dc = 0
alter vtrn6_1 dc = 0
alter vtrn6_2 dc = 0
alter vtrn6_3 dc = 0
alter vtrn6_4 dc = 0
alter vtrn6_5 dc = 0
alter vtrn6_6 dc = 0
alter vtrn7_0 dc = 0
alter vtrn7_1 dc = 0
alter vtrn7_2 dc = 0
alter vtrn7_3 dc = 0
alter vtrn7_4 dc = 0
alter vtrn7_5 dc = 0
alter vtrn7_6 dc = 0
foreach j 6 5 4 3 2 1 0
  alter vtrp1_{$j} dc = $high
  alter vtrp2_{$j} dc = $high
  alter vtrp3_{$j} dc = $high
  alter vtrp4_{$j} dc = $high
  alter vtrp5_{$j} dc = $high
  alter vtrp6_{$j} dc = $high
  alter vtrp7_{$j} dc = $high
  alter vtrp8_{$j} dc = $high
  alter vtrn1_{$j} dc = $high
  alter vtrn2_{$j} dc = $high
  alter vtrn3_{$j} dc = $high
  alter vtrn4_{$j} dc = $high
  alter vtrn5_{$j} dc = $high
  alter vtrn6_{$j} dc = $high
  alter vtrn7_{$j} dc = $high
  dc vb $start $stop $step
  if v(p1)[0] < $half
    alter vtrp1_{$j} dc = 0
  else
    let sum = $code_p1 + 2^$j
    set code_p1 = "$&sum"
  end
  if v(p2)[1] < $half
    alter vtrp2_{$j} dc = 0
  else
    let sum = $code_p2 + 2^$j
    set code_p2 = "$&sum"
  end
  if v(n1)[1] < $half
    alter vtrn1_{$j} dc = 0
  else
    let sum = $code_n1 + 2^$j
    set code_n1 = "$&sum"
  end
  if v(p3)[2] < $half
    alter vtrp3_{$j} dc = 0
  else
    let sum = $code_p3 + 2^$j
    set code_p3 = "$&sum"
  end
  if v(n2)[2] < $half
    alter vtrn2_{$j} dc = 0
  else
    let sum = $code_n2 + 2^$j
    set code_n2 = "$&sum"
  end
  if v(p4)[3] < $half
    alter vtrp4_{$j} dc = 0
  else
    let sum = $code_p4 + 2^$j
    set code_p4 = "$&sum"
  end
  if v(n3)[3] < $half
    alter vtrn3_{$j} dc = 0
  else
    let sum = $code_n3 + 2^$j
    set code_n3 = "$&sum"
  end
  if v(p5)[4] < $half
    alter vtrp5_{$j} dc = 0
  else
    let sum = $code_p5 + 2^$j
    set code_p5 = "$&sum"
  end
  if v(n4)[4] < $half
    alter vtrn4_{$j} dc = 0
  else
    let sum = $code_n4 + 2^$j
    set code_n4 = "$&sum"
  end
  if v(p6)[5] < $half
    alter vtrp6_{$j} dc = 0
  else
    let sum = $code_p6 + 2^$j
    set code_p6 = "$&sum"
  end
  if v(n5)[5] < $half
    alter vtrn5_{$j} dc = 0
  else
    let sum = $code_n5 + 2^$j
    set code_n5 = "$&sum"
  end
  if v(p7)[6] < $half
    alter vtrp7_{$j} dc = 0
  else
    let sum = $code_p7 + 2^$j
    set code_p7 = "$&sum"
  end
  if v(n6)[6] < $half
    alter vtrn6_{$j} dc = 0
  else
    let sum = $code_n6 + 2^$j
    set code_n6 = "$&sum"
  end
  if v(p8)[7] < $half
    alter vtrp8_{$j} dc = 0
  else
    let sum = $code_p8 + 2^$j
    set code_p8 = "$&sum"
  end
  if v(n7)[7] < $half
    alter vtrn7_{$j} dc = 0
  else
    let sum = $code_n7 + 2^$j
    set code_n7 = "$&sum"
  end
end
set b_p1 = $code_p1
set b_p2 = $code_p2
set b_p3 = $code_p3
set b_p4 = $code_p4
set b_p5 = $code_p5
set b_p6 = $code_p6
set b_p7 = $code_p7
set b_p8 = $code_p8
set b_n1 = $code_n1
set b_n2 = $code_n2
set b_n3 = $code_n3
set b_n4 = $code_n4
set b_n5 = $code_n5
set b_n6 = $code_n6
set b_n7 = $code_n7
op
let volts = v(vdd) / 2
alter va dc = $&volts
alter vb dc = $&volts
let loaded = floor(($a_p1 + $b_p1 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrp1_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrp1_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrp1_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrp1_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrp1_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrp1_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrp1_6 dc = $&value
echo "trim p1 a $a_p1 b $b_p1 loaded $&loaded"
echo "trim p1 a $a_p1 b $b_p1 loaded $&loaded" > codes.txt
let loaded = floor(($a_p2 + $b_p2 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrp2_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrp2_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrp2_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrp2_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrp2_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrp2_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrp2_6 dc = $&value
echo "trim p2 a $a_p2 b $b_p2 loaded $&loaded"
echo "trim p2 a $a_p2 b $b_p2 loaded $&loaded" >> codes.txt
let loaded = floor(($a_p3 + $b_p3 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrp3_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrp3_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrp3_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrp3_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrp3_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrp3_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrp3_6 dc = $&value
echo "trim p3 a $a_p3 b $b_p3 loaded $&loaded"
echo "trim p3 a $a_p3 b $b_p3 loaded $&loaded" >> codes.txt
let loaded = floor(($a_p4 + $b_p4 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrp4_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrp4_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrp4_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrp4_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrp4_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrp4_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrp4_6 dc = $&value
echo "trim p4 a $a_p4 b $b_p4 loaded $&loaded"
echo "trim p4 a $a_p4 b $b_p4 loaded $&loaded" >> codes.txt
let loaded = floor(($a_p5 + $b_p5 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrp5_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrp5_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrp5_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrp5_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrp5_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrp5_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrp5_6 dc = $&value
echo "trim p5 a $a_p5 b $b_p5 loaded $&loaded"
echo "trim p5 a $a_p5 b $b_p5 loaded $&loaded" >> codes.txt
let loaded = floor(($a_p6 + $b_p6 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrp6_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrp6_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrp6_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrp6_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrp6_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrp6_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrp6_6 dc = $&value
echo "trim p6 a $a_p6 b $b_p6 loaded $&loaded"
echo "trim p6 a $a_p6 b $b_p6 loaded $&loaded" >> codes.txt
let loaded = floor(($a_p7 + $b_p7 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrp7_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrp7_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrp7_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrp7_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrp7_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrp7_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrp7_6 dc = $&value
echo "trim p7 a $a_p7 b $b_p7 loaded $&loaded"
echo "trim p7 a $a_p7 b $b_p7 loaded $&loaded" >> codes.txt
let loaded = floor(($a_p8 + $b_p8 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrp8_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrp8_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrp8_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrp8_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrp8_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrp8_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrp8_6 dc = $&value
echo "trim p8 a $a_p8 b $b_p8 loaded $&loaded"
echo "trim p8 a $a_p8 b $b_p8 loaded $&loaded" >> codes.txt
let loaded = floor(($a_n1 + $b_n1 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrn1_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrn1_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrn1_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrn1_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrn1_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrn1_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrn1_6 dc = $&value
echo "trim n1 a $a_n1 b $b_n1 loaded $&loaded"
echo "trim n1 a $a_n1 b $b_n1 loaded $&loaded" >> codes.txt
let loaded = floor(($a_n2 + $b_n2 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrn2_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrn2_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrn2_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrn2_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrn2_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrn2_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrn2_6 dc = $&value
echo "trim n2 a $a_n2 b $b_n2 loaded $&loaded"
echo "trim n2 a $a_n2 b $b_n2 loaded $&loaded" >> codes.txt
let loaded = floor(($a_n3 + $b_n3 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrn3_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrn3_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrn3_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrn3_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrn3_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrn3_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrn3_6 dc = $&value
echo "trim n3 a $a_n3 b $b_n3 loaded $&loaded"
echo "trim n3 a $a_n3 b $b_n3 loaded $&loaded" >> codes.txt
let loaded = floor(($a_n4 + $b_n4 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrn4_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrn4_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrn4_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrn4_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrn4_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrn4_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrn4_6 dc = $&value
echo "trim n4 a $a_n4 b $b_n4 loaded $&loaded"
echo "trim n4 a $a_n4 b $b_n4 loaded $&loaded" >> codes.txt
let loaded = floor(($a_n5 + $b_n5 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrn5_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrn5_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrn5_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrn5_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrn5_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrn5_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrn5_6 dc = $&value
echo "trim n5 a $a_n5 b $b_n5 loaded $&loaded"
echo "trim n5 a $a_n5 b $b_n5 loaded $&loaded" >> codes.txt
let loaded = floor(($a_n6 + $b_n6 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrn6_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrn6_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrn6_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrn6_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrn6_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrn6_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrn6_6 dc = $&value
echo "trim n6 a $a_n6 b $b_n6 loaded $&loaded"
echo "trim n6 a $a_n6 b $b_n6 loaded $&loaded" >> codes.txt
let loaded = floor(($a_n7 + $b_n7 + 1) / 2)
let bit = floor(loaded / 2^0) - 2 * floor(loaded / 2^1)
let value = bit * v(vdd)
alter vtrn7_0 dc = $&value
let bit = floor(loaded / 2^1) - 2 * floor(loaded / 2^2)
let value = bit * v(vdd)
alter vtrn7_1 dc = $&value
let bit = floor(loaded / 2^2) - 2 * floor(loaded / 2^3)
let value = bit * v(vdd)
alter vtrn7_2 dc = $&value
let bit = floor(loaded / 2^3) - 2 * floor(loaded / 2^4)
let value = bit * v(vdd)
alter vtrn7_3 dc = $&value
let bit = floor(loaded / 2^4) - 2 * floor(loaded / 2^5)
let value = bit * v(vdd)
alter vtrn7_4 dc = $&value
let bit = floor(loaded / 2^5) - 2 * floor(loaded / 2^6)
let value = bit * v(vdd)
alter vtrn7_5 dc = $&value
let bit = floor(loaded / 2^6) - 2 * floor(loaded / 2^7)
let value = bit * v(vdd)
alter vtrn7_6 dc = $&value
echo "trim n7 a $a_n7 b $b_n7 loaded $&loaded"
echo "trim n7 a $a_n7 b $b_n7 loaded $&loaded" >> codes.txt

* trip points of each channel
op
let volts = v(vdd)
alter vsela dc = $&volts
alter vselb dc = 0
let volts = v(vdd) / 2
alter vb dc = $&volts
dc VA 0.8 1.4 5m
wrdata trip_a.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(ip1) v(ip2) v(ip3) v(ip4) v(ip5) v(ip6) v(ip7) v(ip8) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
op
let volts = v(vdd)
alter vselb dc = $&volts
alter vsela dc = 0
let volts = v(vdd) / 2
alter va dc = $&volts
dc VB 0.8 1.4 5m
wrdata trip_b.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(ip1) v(ip2) v(ip3) v(ip4) v(ip5) v(ip6) v(ip7) v(ip8) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
.endc
.end
