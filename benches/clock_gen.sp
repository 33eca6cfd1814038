clock generator delays, phase skew and power at 50 MS/s, and its test mode
.param period=20n
.csparam period={period}

* Loads. A sampling or calibration phase and its complement each drive the switch and
* dummy gates of the P and N sides of one channel, about 2 fF a side, and a select drives
* the SELA or SELB pin of both comparator blocks, about 40 fF of steering gates and overlap
* a block. Every output adds about 100 um of front-end wiring at 0.1 fF/um. The select
* complements drive their wiring only, since the blocks take SEL_A and SEL_B.
.param cphase=14f cselect=90f cwire=10f

VDD vdd 0 {vdd}

* Each input is a clocked source above a static one, which the test mode's operating
* points set while the clocked source stays at its initial zero.
* CLK rises through VDD/2 at (k + 1/2) periods, and PH follows each rising edge by 150 ps.
VCLK clk clkstatic PULSE(0 {vdd} {period/2-50p} 100p 100p {period/2-100p} {period})
VCLKSTATIC clkstatic 0 0
VPH ph phstatic PULSE(0 {vdd} {period/2+100p} 100p 100p {period-100p} {2*period})
VPHSTATIC phstatic 0 0
* CAL rises 2.25 periods before the first calibration edge that is measured.
VCAL cal calstatic PWL(0 0 {10.25*period} 0 {10.25*period+100p} {vdd})
VCALSTATIC calstatic 0 0
VTM tm 0 0

XCLK clk ph cal tm phi_a phib_a phi_b phib_b cphi_a cphib_a cphi_b cphib_b
+ sel_a selb_a sel_b selb_b vdd 0 clock_gen

CPHIA phi_a 0 {cphase}
CPHIBA phib_a 0 {cphase}
CPHIB phi_b 0 {cphase}
CPHIBB phib_b 0 {cphase}
CCPHIA cphi_a 0 {cphase}
CCPHIBA cphib_a 0 {cphase}
CCPHIB cphi_b 0 {cphase}
CCPHIBB cphib_b 0 {cphase}
CSELA sel_a 0 {cselect}
CSELB sel_b 0 {cselect}
CSELBA selb_a 0 {cwire}
CSELBB selb_b 0 {cwire}

.control
tran 10p 316n 0 10p

* Each measure's own line goes to /dev/null because sign-off would read it as a figure.
* Every time is set to -1 first, since a failed measure keeps its last value.
let supply = @vdd[dc]
let half = supply / 2
let missing = 0

* mean supply current over 8 periods after 2 of start-up, CAL low
let start = 2 * period
let stop = 10 * period
meas tran current avg i(vdd) from=$&start to=$&stop > /dev/null
let power = -1000 * supply * current

* Channel A opens its switch at the edges of even k, and B at odd k. At each edge
* the other channel closes its switch and the selects change over.
let sample_ns = 0
let select_ns = 0
let skew_ps = 0
let channel_ps = 0
foreach calibrating 0 1
  if $calibrating = 0
    set phase = phi
    set edges = ( 2 3 4 5 )
  else
    set phase = cphi
    set edges = ( 12 13 14 15 )
  end
  let delay_a = 0
  let delay_b = 0
  foreach k $edges
    let edge = ($k + 0.5) * period
    let even = ($k % 2) eq 0
    if even
      set holding = a
      set tracking = b
    else
      set holding = b
      set tracking = a
    end

    * opening of the holding channel's switch
    let opened = -1
    let opened_b = -1
    meas tran opened when v({$phase}_{$holding})=$&half fall=1 td=$&edge > /dev/null
    meas tran opened_b when v({$phase}b_{$holding})=$&half rise=1 td=$&edge > /dev/null
    if opened < 0 or opened_b < 0
      let missing = missing + 1
    end
    let delay = opened
    if opened_b > opened
      let delay = opened_b
    end
    let delay = delay - edge
    if even
      if delay > delay_a
        let delay_a = delay
      end
    else
      if delay > delay_b
        let delay_b = delay
      end
    end
    if delay > sample_ns * 1n
      let sample_ns = delay / 1n
    end

    * closing of the tracking channel's switch
    let closed = -1
    let closed_b = -1
    meas tran closed when v({$phase}_{$tracking})=$&half rise=1 td=$&edge > /dev/null
    meas tran closed_b when v({$phase}b_{$tracking})=$&half fall=1 td=$&edge > /dev/null
    if closed < 0 or closed_b < 0
      let missing = missing + 1
    end
    let skew = abs(opened - opened_b)
    if abs(closed - closed_b) > skew
      let skew = abs(closed - closed_b)
    end
    if skew > skew_ps * 1p
      let skew_ps = skew / 1p
    end

    * selects
    let selected = -1
    let released = -1
    meas tran selected when v(sel_{$holding})=$&half rise=1 td=$&edge > /dev/null
    meas tran released when v(sel_{$tracking})=$&half fall=1 td=$&edge > /dev/null
    if selected < 0 or released < 0
      let missing = missing + 1
    end
    let delay = selected
    if released > selected
      let delay = released
    end
    let delay = delay - edge
    if delay > select_ns * 1n
      let select_ns = delay / 1n
    end
  end
  if abs(delay_a - delay_b) > channel_ps * 1p
    let channel_ps = abs(delay_a - delay_b) / 1p
  end
end

* A missed edge voids the run rather than reading as a short delay.
if missing > 0
  echo "Error: $&missing edges were not found"
else
  echo "sample_delay_ns = $&sample_ns"
  echo "select_delay_ns = $&select_ns"
  echo "phase_skew_ps = $&skew_ps"
  echo "channel_skew_ps = $&channel_ps"
  echo "clock_power_mw = $&power"
end

* Test mode, in each static state of CLK and PH with CAL low and high. Both channels'
* switches of the path that CAL picks are closed, the others open, and PH selects.
* Each operating point is a plot of its own, so the count is kept in a variable.
set supply = $&supply
set errors = 0
alter vtm dc = $supply
foreach cal 0 1
  foreach clock 0 1
    foreach ph 0 1
      let level = $cal * $supply
      alter vcalstatic dc = $&level
      let level = $clock * $supply
      alter vclkstatic dc = $&level
      let level = $ph * $supply
      alter vphstatic dc = $&level
      op
      let tolerance = 0.1 * $supply
      let track = (1 - $cal) * $supply
      let calibrate = $cal * $supply
      let select_a = $ph * $supply
      let select_b = (1 - $ph) * $supply
      let count = $errors
      let count = count + (abs(v(phi_a) - track) gt tolerance) + (abs(v(phi_b) - track) gt tolerance)
      let count = count + (abs(v(phib_a) - calibrate) gt tolerance) + (abs(v(phib_b) - calibrate) gt tolerance)
      let count = count + (abs(v(cphi_a) - calibrate) gt tolerance) + (abs(v(cphi_b) - calibrate) gt tolerance)
      let count = count + (abs(v(cphib_a) - track) gt tolerance) + (abs(v(cphib_b) - track) gt tolerance)
      let count = count + (abs(v(sel_a) - select_a) gt tolerance) + (abs(v(selb_a) - select_b) gt tolerance)
      let count = count + (abs(v(sel_b) - select_b) gt tolerance) + (abs(v(selb_b) - select_a) gt tolerance)
      set errors = $&count
    end
  end
end
echo "test_mode_errors = $errors"
.endc
.end
