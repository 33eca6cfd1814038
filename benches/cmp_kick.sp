hold kick, move of a held input gate as its channel is selected
* hold stands for what track_hold puts on its HOLD node while it holds, 9.2 fF at tt in its
* extraction: the junctions and overlaps of both switches, the channels of the dummies that
* are then on, and the wiring.
.param t0=5n hold=9.2f
.csparam t0={t0}

* Tighten reltol, since at the default of 1e-3 a floating 10 fF node can drift by a tenth of a millivolt.
.option reltol=1e-4

.subckt load_inverter in out vdd
XN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* block p with its taps and loads
.subckt loaded_p ina inb sela selb vdd
VREF1 ref1 0 {16*vdd/32}
VREF2 ref2 0 {17*vdd/32}
VREF3 ref3 0 {18*vdd/32}
VREF4 ref4 0 {19*vdd/32}
VREF5 ref5 0 {20*vdd/32}
VREF6 ref6 0 {21*vdd/32}
VREF7 ref7 0 {22*vdd/32}
VREF8 ref8 0 {23*vdd/32}
* every trim at its middle code, bit 6 high and the rest low
XBLOCK ina inb sela selb ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8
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

* block n with its taps and loads
.subckt loaded_n ina inb sela selb vdd
VREF1 ref1 0 {17*vdd/32}
VREF2 ref2 0 {18*vdd/32}
VREF3 ref3 0 {19*vdd/32}
VREF4 ref4 0 {20*vdd/32}
VREF5 ref5 0 {21*vdd/32}
VREF6 ref6 0 {22*vdd/32}
VREF7 ref7 0 {23*vdd/32}
XBLOCK ina inb sela selb ref1 ref2 ref3 ref4 ref5 ref6 ref7
+ 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd
+ out1 out2 out3 out4 out5 out6 out7 vdd 0 cmp_block_n
XL1 out1 load1 vdd load_inverter
XL2 out2 load2 vdd load_inverter
XL3 out3 load3 vdd load_inverter
XL4 out4 load4 vdd load_inverter
XL5 out5 load5 vdd load_inverter
XL6 out6 load6 vdd load_inverter
XL7 out7 load7 vdd load_inverter
.ends

VDD vdd 0 {vdd}

* held values at the lowest and highest taps
VLOWP lowp 0 {16*vdd/32}
VLOWN lown 0 {17*vdd/32}
VHIGH high 0 {23*vdd/32}

* The other channel's input crosses full scale inside the window, from each far end
* to the other. Outputs are read at the end of the hold, so a held gate must keep its
* value over a whole period, in which a tracking input near Nyquist crosses full scale.
VBOTTOM bottom 0 PWL(0 {vdd/4} {t0+0.05n} {vdd/4} {t0+4n} {3*vdd/4})
VTOP top 0 PWL(0 {3*vdd/4} {t0+0.05n} {3*vdd/4} {t0+4n} {vdd/4})

* sampling switches open at t0
VOPEN open 0 PWL(0 1 {t0-5p} 1 {t0+5p} 0)
.model sample sw vt=0.5 vh=0 ron=1 roff=1e15

* steering edges centred 0.15 ns after t0
VRISE rise 0 PWL(0 0 {t0+0.1n} 0 {t0+0.2n} {vdd})
VFALL fall 0 PWL(0 {vdd} {t0+0.1n} {vdd} {t0+0.2n} 0)

* block p, channel a held
SPA1 lowp pa1 open 0 sample
SPA2 lowp pa2 open 0 sample
SPA3 high pa3 open 0 sample
SPA4 high pa4 open 0 sample
CPA1 pa1 0 {hold}
CPA2 pa2 0 {hold}
CPA3 pa3 0 {hold}
CPA4 pa4 0 {hold}
XPA1 pa1 bottom rise fall vdd loaded_p
XPA2 pa2 top rise fall vdd loaded_p
XPA3 pa3 bottom rise fall vdd loaded_p
XPA4 pa4 top rise fall vdd loaded_p

* block p, channel b held
SPB1 lowp pb1 open 0 sample
SPB2 lowp pb2 open 0 sample
SPB3 high pb3 open 0 sample
SPB4 high pb4 open 0 sample
CPB1 pb1 0 {hold}
CPB2 pb2 0 {hold}
CPB3 pb3 0 {hold}
CPB4 pb4 0 {hold}
XPB1 bottom pb1 fall rise vdd loaded_p
XPB2 top pb2 fall rise vdd loaded_p
XPB3 bottom pb3 fall rise vdd loaded_p
XPB4 top pb4 fall rise vdd loaded_p

* block n, channel a held
SNA1 lown na1 open 0 sample
SNA2 lown na2 open 0 sample
SNA3 high na3 open 0 sample
SNA4 high na4 open 0 sample
CNA1 na1 0 {hold}
CNA2 na2 0 {hold}
CNA3 na3 0 {hold}
CNA4 na4 0 {hold}
XNA1 na1 bottom rise fall vdd loaded_n
XNA2 na2 top rise fall vdd loaded_n
XNA3 na3 bottom rise fall vdd loaded_n
XNA4 na4 top rise fall vdd loaded_n

* block n, channel b held
SNB1 lown nb1 open 0 sample
SNB2 lown nb2 open 0 sample
SNB3 high nb3 open 0 sample
SNB4 high nb4 open 0 sample
CNB1 nb1 0 {hold}
CNB2 nb2 0 {hold}
CNB3 nb3 0 {hold}
CNB4 nb4 0 {hold}
XNB1 bottom nb1 fall rise vdd loaded_n
XNB2 top nb2 fall rise vdd loaded_n
XNB3 bottom nb3 fall rise vdd loaded_n
XNB4 top nb4 fall rise vdd loaded_n

.control
let start = t0 + 0.05n
let stop = t0 + 4n
tran 1p $&stop 0 50p

* largest move over all cases
* Measure the drift from the sampled value, since a measure keeps only seven digits of a
* node voltage. Each measure's own line goes to /dev/null because sign-off would read it as a figure.
let kick = 0
let peak = 0
set worst = none
foreach node pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 na1 na2 na3 na4 nb1 nb2 nb3 nb4
  let drift = v($node) - v($node)[0]
  meas tran before find drift at=$&start > /dev/null
  meas tran after find drift at=$&stop > /dev/null
  let swing = abs(drift - before)
  meas tran widest max swing from=$&start to=$&stop > /dev/null
  let move = abs(after - before)
  if move > kick
    let kick = move
    set worst = $node
  end
  if widest > peak
    let peak = widest
  end
end

let kick_mv = 1000 * kick
let peak_mv = 1000 * peak
echo "kick_mv = $&kick_mv"
echo "kick_peak_mv = $&peak_mv"
echo "largest kick in case $worst"
.endc
.end
