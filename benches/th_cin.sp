track-and-hold input capacitance, tracking and holding, one side on block P's held input
.csparam supply={vdd}
.csparam probe_frequency=10e6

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

VIN vin 0 DC {vdd/2} AC 1
VPHI phi 0 {vdd}
VPHIB phib 0 0

* The held node keeps the input's level through 100 Mohm, so that a holding side has an
* operating point. Through 1 Tohm the junctions on the held node and ngspice's gmin would
* pull it up to 0.4 V towards mid-supply. 100 Mohm holds it within 0.5 mV, and at 10 MHz
* it moves the tracking figure by under 0.1%.
VKEEP keep 0 {vdd/2}
RKEEP keep hold 100meg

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
* The pin's capacitance is the imaginary part of the current that it draws, and the
* source's current flows into its positive node. Each ac run leaves its figures in a plot
* of its own, so the worst of each phase is kept in const.
let worst = 0
foreach phase track hold
  strcmp other $phase track
  if $other = 0
    alter vphi dc = $&supply
    alter vphib dc = 0
  else
    alter vphi dc = 0
    alter vphib dc = $&supply
  end

  let const.worst = 0
  foreach k 8 16 17 18 19 20 21 22 23 24
    let level = $k * supply / 32
    alter vin dc = $&level
    alter vkeep dc = $&level
    ac lin 1 $&probe_frequency $&probe_frequency
    let cin_ff = -1e15 * imag(i(vin)) / (2 * pi * probe_frequency)
    echo "cin_{$phase}_{$k}_ff = $&cin_ff"
    if cin_ff > const.worst
      let const.worst = cin_ff
    end
  end
  echo "cin_{$phase}_ff = $&const.worst"
end
.endc
.end
