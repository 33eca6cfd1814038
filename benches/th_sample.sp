track-and-hold tracking error and pedestal, one side loading block P's held input

* Tighten reltol, since at the default of 1e-3 a floating 10 fF node can drift by a tenth of a millivolt.
.option reltol=1e-4

.subckt load_inverter in out vdd
XN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}

* ladder taps
VREF1 ref1 0 {16*vdd/32}
VREF2 ref2 0 {17*vdd/32}
VREF3 ref3 0 {18*vdd/32}
VREF4 ref4 0 {19*vdd/32}
VREF5 ref5 0 {20*vdd/32}
VREF6 ref6 0 {21*vdd/32}
VREF7 ref7 0 {22*vdd/32}
VREF8 ref8 0 {23*vdd/32}

* The input steps across full scale and back while the switch is open, then to each
* tap's level in turn, from 44 ns in periods of 11 ns, and last from VDD/4 and from 3VDD/4
* to the lowest tap, where neither half of the switch is strong.
VIN vin 0 PWL(0 {vdd/4} 2n {vdd/4} 2.1n {3*vdd/4} 23n {3*vdd/4} 23.1n {vdd/4} 44n {vdd/4}
+ 44.1n {16*vdd/32} 55n {16*vdd/32} 55.1n {17*vdd/32} 66n {17*vdd/32}
+ 66.1n {18*vdd/32} 77n {18*vdd/32} 77.1n {19*vdd/32} 88n {19*vdd/32}
+ 88.1n {20*vdd/32} 99n {20*vdd/32} 99.1n {21*vdd/32} 110n {21*vdd/32}
+ 110.1n {22*vdd/32} 121n {22*vdd/32} 121.1n {23*vdd/32} 132n {23*vdd/32}
+ 132.1n {vdd/4} 143.5n {vdd/4} 143.6n {16*vdd/32} 164n {16*vdd/32}
+ 164.1n {3*vdd/4} 175.5n {3*vdd/4} 175.6n {16*vdd/32})

* PHI falls 19 ns after it rises, a 20 ns clock period less the 1 ns that the clock
* generator may take for its non-overlap. At each tap's level it tracks for 9 ns, so that
* block P has settled from the input's last step, which it kicks back into the held node,
* before the edge. Before each step to the lowest tap it tracks the step's start for 10 ns.
VPHI phi 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd} 22n {vdd} 22.1n 0 24n 0 24.1n {vdd} 43n {vdd} 43.1n 0
+ 44.5n 0 44.6n {vdd} 53.5n {vdd} 53.6n 0 55.5n 0 55.6n {vdd} 64.5n {vdd} 64.6n 0
+ 66.5n 0 66.6n {vdd} 75.5n {vdd} 75.6n 0 77.5n 0 77.6n {vdd} 86.5n {vdd} 86.6n 0
+ 88.5n 0 88.6n {vdd} 97.5n {vdd} 97.6n 0 99.5n 0 99.6n {vdd} 108.5n {vdd} 108.6n 0
+ 110.5n 0 110.6n {vdd} 119.5n {vdd} 119.6n 0 121.5n 0 121.6n {vdd} 130.5n {vdd} 130.6n 0
+ 132.5n 0 132.6n {vdd} 142.5n {vdd} 142.6n 0 144.5n 0 144.6n {vdd} 163.5n {vdd} 163.6n 0
+ 164.5n 0 164.6n {vdd} 174.5n {vdd} 174.6n 0 176.5n 0 176.6n {vdd} 195.5n {vdd} 195.6n 0)
EPHIB phib 0 vdd phi 1

* one side of the track-and-hold on block P's channel A, selected throughout, its
* calibration switch open and CALREF on the lowest tap
XTH vin ref1 phi phib 0 vdd hold vdd 0 track_hold
* every trim at its middle code, bit 6 high and the rest low
XBLOCK hold mid vdd 0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8
+ 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd
+ out1 out2 out3 out4 out5 out6 out7 out8 vdd 0 cmp_block_p
XL1 out1 load1 vdd load_inverter
XL2 out2 load2 vdd load_inverter
XL3 out3 load3 vdd load_inverter
XL4 out4 load4 vdd load_inverter
XL5 out5 load5 vdd load_inverter
XL6 out6 load6 vdd load_inverter
XL7 out7 load7 vdd load_inverter
XL8 out8 load8 vdd load_inverter

.control
tran 10p 197n 0 10p

* Measure the held node against the input, since a measure keeps only seven digits of a
* node voltage. Each measure's own line goes to /dev/null because sign-off would read it as a figure.
let gap = v(hold) - v(vin)

* tracking error at the start of each falling edge, full scale up and down, then to the
* lowest tap from below and from above
meas tran rise_err find gap at=22n > /dev/null
meas tran fall_err find gap at=43n > /dev/null
meas tran rise_mid_err find gap at=163.5n > /dev/null
meas tran fall_mid_err find gap at=195.5n > /dev/null
let rise_mv = 1000 * abs(rise_err)
let fall_mv = 1000 * abs(fall_err)
let rise_mid_mv = 1000 * abs(rise_mid_err)
let fall_mid_mv = 1000 * abs(fall_mid_err)
echo "track_rise_mv = $&rise_mv"
echo "track_fall_mv = $&fall_mv"
echo "track_rise_mid_mv = $&rise_mid_mv"
echo "track_fall_mid_mv = $&fall_mid_mv"
let track_mv = rise_mv
if fall_mv > track_mv
  let track_mv = fall_mv
end
if rise_mid_mv > track_mv
  let track_mv = rise_mid_mv
end
if fall_mid_mv > track_mv
  let track_mv = fall_mid_mv
end
echo "track_err_mv = $&track_mv"

* step of the held value from the start of each sampling edge to 1 ns after it
let worst = 0
foreach k 16 17 18 19 20 21 22 23
  let edge = 53.5n + 11n * ($k - 16)
  let settled = edge + 1n
  meas tran before find gap at=$&edge > /dev/null
  meas tran after find gap at=$&settled > /dev/null
  let step_mv = 1000 * (after - before)
  echo "pedestal_{$k}_mv = $&step_mv"
  if abs(step_mv) > worst
    let worst = abs(step_mv)
  end
end
echo "pedestal_mv = $&worst"
.endc
.end
