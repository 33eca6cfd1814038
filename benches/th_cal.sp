track-and-hold calibration match, held value through CALREF against through VIN, one side on block P's held input

* Tighten reltol, since at the default of 1e-3 a floating held node can drift by a tenth of a millivolt.
.option reltol=1e-4

.subckt load_inverter in out vdd
XN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* block p with its taps and loads, channel a selected
.subckt loaded_p ina vdd
VMID mid 0 {vdd/2}
VREF1 ref1 0 {16*vdd/32}
VREF2 ref2 0 {17*vdd/32}
VREF3 ref3 0 {18*vdd/32}
VREF4 ref4 0 {19*vdd/32}
VREF5 ref5 0 {20*vdd/32}
VREF6 ref6 0 {21*vdd/32}
VREF7 ref7 0 {22*vdd/32}
VREF8 ref8 0 {23*vdd/32}
* every trim at its middle code, bit 6 high and the rest low
XBLOCK ina mid vdd 0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8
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
.ends

VDD vdd 0 {vdd}
VLOW low 0 {16*vdd/32}
VFAR far 0 {vdd/4}

* The level steps to each tap's level in turn, from 11 ns in periods of 11 ns, while the
* switches are open.
VLEVEL level 0 PWL(0 {16*vdd/32} 11n {16*vdd/32}
+ 11.1n {17*vdd/32} 22n {17*vdd/32} 22.1n {18*vdd/32} 33n {18*vdd/32} 33.1n {19*vdd/32} 44n {19*vdd/32}
+ 44.1n {20*vdd/32} 55n {20*vdd/32} 55.1n {21*vdd/32} 66n {21*vdd/32} 66.1n {22*vdd/32} 77n {22*vdd/32}
+ 77.1n {23*vdd/32})

* The sampling phase tracks each level for 9 ns, as th_sample does, and falls at 9.5 ns
* into each period.
VSAMPLE sample 0 PWL(0 {vdd} 9.5n {vdd} 9.6n 0
+ 11.5n 0 11.6n {vdd} 20.5n {vdd} 20.6n 0 22.5n 0 22.6n {vdd} 31.5n {vdd} 31.6n 0
+ 33.5n 0 33.6n {vdd} 42.5n {vdd} 42.6n 0 44.5n 0 44.6n {vdd} 53.5n {vdd} 53.6n 0
+ 55.5n 0 55.6n {vdd} 64.5n {vdd} 64.6n 0 66.5n 0 66.6n {vdd} 75.5n {vdd} 75.6n 0
+ 77.5n 0 77.6n {vdd} 86.5n {vdd} 86.6n 0)
ESAMPLEB sampleb 0 vdd sample 1

* normal operation: the level through VIN, the calibration switch open and CALREF on the lowest tap
XNORMAL level low sample sampleb 0 vdd normal vdd 0 track_hold
XLOADN normal vdd loaded_p

* calibration: the same level through CALREF, the input switch open and VIN at the far end of its range
XCAL far level 0 vdd sample sampleb cal vdd 0 track_hold
XLOADC cal vdd loaded_p

.control
tran 10p 88n 0 10p

* Measure each held node against the level, since a measure keeps only seven digits of a
* node voltage. Each measure's own line goes to /dev/null because sign-off would read it as a figure.
let normal_gap = v(normal) - v(level)
let cal_gap = v(cal) - v(level)

* held values 1 ns after each sampling edge
let worst = 0
foreach k 16 17 18 19 20 21 22 23
  let settled = 10.5n + 11n * ($k - 16)
  meas tran normal_held find normal_gap at=$&settled > /dev/null
  meas tran cal_held find cal_gap at=$&settled > /dev/null
  let normal_mv = 1000 * normal_held
  let cal_mv = 1000 * cal_held
  let match_mv = cal_mv - normal_mv
  echo "held_normal_{$k}_mv = $&normal_mv"
  echo "held_cal_{$k}_mv = $&cal_mv"
  echo "cal_match_{$k}_mv = $&match_mv"
  if abs(match_mv) > worst
    let worst = abs(match_mv)
  end
end
echo "cal_match_mv = $&worst"
.endc
.end
