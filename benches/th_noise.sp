track-and-hold sampled noise, one side tracking into block P's held input
.csparam supply={vdd}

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

* switch closed
VIN vin 0 DC {vdd/2} AC 1
VPHI phi 0 {vdd}
VPHIB phib 0 0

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
* The held sample's noise is the tracking node's noise over all frequencies, and like a
* tap's error it counts twice at the differential input. The kit's noise model gives a
* switch at zero drain voltage 6% to 12% less noise than kT/C of its load, so the figure
* reads that much low. Each noise run leaves its figures in a plot of its own, so the
* worst is kept in const.
let worst = 0
foreach k 16 17 18 19 20 21 22 23
  let level = $k * supply / 32
  alter vin dc = $&level
  noise v(hold) vin dec 10 1 100g
  let held_mv = 2000 * onoise_total
  echo "noise_{$k}_mv = $&held_mv"
  if held_mv > const.worst
    let const.worst = held_mv
  end
end
echo "noise_mv = $&const.worst"
.endc
.end
