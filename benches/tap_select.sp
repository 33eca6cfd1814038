tap selector, the calibration reference sampled after a change of tap, and the selector's load on each tap
.include ../build/schematics/ladder.spice
.include ../build/schematics/tap_select.spice
.include ../build/schematics/track_hold.spice
.csparam supply={vdd}
.csparam probe_frequency=10e6

* Tighten reltol, since at the default of 1e-3 a floating 20 fF node can drift by a tenth of a millivolt.
.option reltol=1e-4

VDD vdd 0 {vdd}

* The input switches stay open, their inputs at the far end of the range.
VFAR far 0 {vdd/4}

* With the calibration sides on CALREF and the top code selected, Newton's method
* settles on a false operating point with the ladder's nodes at several volts, so
* the taps are started at their levels.
.nodeset v(tap16)={16*vdd/32} v(tap17)={17*vdd/32} v(tap18)={18*vdd/32} v(tap19)={19*vdd/32}
+ v(tap20)={20*vdd/32} v(tap21)={21*vdd/32} v(tap22)={22*vdd/32} v(tap23)={23*vdd/32}

XLADDER tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 vdd 0 ladder

* Each tap reaches the selector through a source, which is 0 V except in the AC runs.
VPIN16 tap16 pin16 DC 0 AC 0
VPIN17 tap17 pin17 DC 0 AC 0
VPIN18 tap18 pin18 DC 0 AC 0
VPIN19 tap19 pin19 DC 0 AC 0
VPIN20 tap20 pin20 DC 0 AC 0
VPIN21 tap21 pin21 DC 0 AC 0
VPIN22 tap22 pin22 DC 0 AC 0
VPIN23 tap23 pin23 DC 0 AC 0
XSELECT pin16 pin17 pin18 pin19 pin20 pin21 pin22 pin23 s0 s1 s2 calref vdd 0 tap_select

* The select bits step the taps 16, 23, 16, 23, 16, 19, 20, 19, 20, each change at the
* start of a tracking phase. The change from 16 to 19 at 1260 ns only sets up the one-tap
* steps. S0 and S1 are the same throughout.
VS0 s0 0 DC 0 PWL(0 0 40n 0 40.1n {vdd} 340n {vdd} 340.1n 0 660n 0 660.1n {vdd} 960n {vdd} 960.1n 0
+ 1260n 0 1260.1n {vdd} 1520n {vdd} 1520.1n 0 1700n 0 1700.1n {vdd} 1860n {vdd} 1860.1n 0)
VS1 s1 0 DC 0 PWL(0 0 40n 0 40.1n {vdd} 340n {vdd} 340.1n 0 660n 0 660.1n {vdd} 960n {vdd} 960.1n 0
+ 1260n 0 1260.1n {vdd} 1520n {vdd} 1520.1n 0 1700n 0 1700.1n {vdd} 1860n {vdd} 1860.1n 0)
VS2 s2 0 DC 0 PWL(0 0 40n 0 40.1n {vdd} 340n {vdd} 340.1n 0 660n 0 660.1n {vdd} 960n {vdd} 960.1n 0
+ 1520n 0 1520.1n {vdd} 1700n {vdd} 1700.1n 0 1860n 0 1860.1n {vdd})

* Channel A tracks from each multiple of 40 ns and channel B from 20 ns after, each for 19 ns, a
* 20 ns clock period less the 1 ns that the clock generator may take for its
* non-overlap. Both track at first, so that the held nodes start at the tap. The AC
* runs take the DC values, channel A tracking and B holding.
VCPA cpa 0 DC {vdd} PWL(0 {vdd} 19n {vdd} 19.1n 0 40n 0 40.1n {vdd} 59n {vdd} 59.1n 0 80n 0) r=40n
VCPBA cpba 0 DC 0 PWL(0 0 19n 0 19.1n {vdd} 40n {vdd} 40.1n 0 59n 0 59.1n {vdd} 80n {vdd}) r=40n
VCPB cpb 0 DC 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 20n 0 20.1n {vdd} 39n {vdd} 39.1n 0 60n 0) r=20n
VCPBB cpbb 0 DC {vdd} PWL(0 0 1n 0 1.1n {vdd} 20n {vdd} 20.1n 0 39n 0 39.1n {vdd} 60n {vdd}) r=20n

* four sides in calibration, each held node carrying block P's or N's input gate
XPA far calref 0 vdd cpa cpba holdpa vdd 0 track_hold
XNA far calref 0 vdd cpa cpba holdna vdd 0 track_hold
XPB far calref 0 vdd cpb cpbb holdpb vdd 0 track_hold
XNB far calref 0 vdd cpb cpbb holdnb vdd 0 track_hold
CGPA holdpa 0 19.5f
CGNA holdna 0 19.5f
CGPB holdpb 0 19.5f
CGNB holdnb 0 19.5f

.control
* Vectors kept across analyses live in const, where only a vector made before the first
* analysis can be assigned.
let off = 0
let on = 0
let sane = 1
let selected = 0
let flip = 0
let high = 0

tran 10p 1900n 0 200p

* A false operating point or a transient that stops short leaves the figures unprinted.
set started = 1
let last = time[length(time) - 1]
if last < 1899n
  echo "the transient stopped at $&last s"
  set started = 0
end
foreach k 16 17 18 19 20 21 22 23
  let start = v(tap$k)[0]
  if abs(start - $k * supply / 32) > supply / 100
    echo "tap $k starts at $&start V, a false operating point"
    set started = 0
  end
end

* The measured steps, each at the start of the tracking phase of the channel named.
compose changes values 40e-9 340e-9 660e-9 960e-9 1520e-9 1700e-9 1860e-9
set channels = ( a b b a a b b )
set sources = ( 16 23 16 23 19 20 19 )
set targets = ( 23 16 23 16 20 19 20 )

* A side's error is its held value at the end of the hold that follows its switch's
* opening, against the selected tap at that moment. The hold ends at the other channel's
* sampling edge, where the outputs are registered, and not 1 ns later as the side's own
* switch closes, since the other channel's switches kick CALREF and the tap as they open.
* The switch's own pedestal, which th_cal_match holds, is taken out: it is the held node's
* step from the start of its opening edge to the end of the non-overlap. Each measure's
* own line goes to /dev/null because sign-off would read it as a figure.
let largest_step = 0
let index = 0
while index < length(changes)
  let change = changes[index]
  let opening = change + 19n
  let settled = change + 19.9n
  let ending = change + 39n
  let item = index + 1
  set channel = $channels[$&item]
  set source = $sources[$&item]
  set target = $targets[$&item]
  meas tran tap find v(tap$target) at=$&ending > /dev/null
  let largest = 0
  foreach side p n
    meas tran tracked find v(hold$side$channel) at=$&opening > /dev/null
    meas tran sampled find v(hold$side$channel) at=$&settled > /dev/null
    meas tran held find v(hold$side$channel) at=$&ending > /dev/null
    let error = 1000 * ((held - tap) - (sampled - tracked))
    if abs(error) >= abs(largest)
      let largest = error
    end
  end
  echo "calref_err_{$channel}_{$source}_{$target}_mv = $&largest"
  if abs(largest) > largest_step
    let largest_step = abs(largest)
  end
  let index = index + 1
end
if $started = 1
  echo "calref_err_mv = $&largest_step"
end

* The selector's load on a tap is the imaginary part of the current that it draws
* through the tap's source, over the voltage at its pin. The tap is selected for the
* figure with "on" and the farthest tap, all bits inverted, for the other.
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let const.selected = 16 + 4 * $b2 + 2 * $b1 + $b0
      set k = "$&const.selected"
      foreach state on off
        strcmp other $state on
        let const.flip = 0
        if $other <> 0
          let const.flip = 1
        end
        let const.high = supply * abs($b2 - const.flip)
        alter vs2 dc = $&const.high
        let const.high = supply * abs($b1 - const.flip)
        alter vs1 dc = $&const.high
        let const.high = supply * abs($b0 - const.flip)
        alter vs0 dc = $&const.high
        op
        let level = v(tap$k)
        if abs(level - $k * supply / 32) > supply / 100
          echo "tap $k sits at $&level V in the AC run, a false operating point"
          let const.sane = 0
        end
        alter vpin$k ac = 1
        ac lin 1 $&probe_frequency $&probe_frequency
        alter vpin$k ac = 0
        let load = 1e15 * imag(i(vpin$k) / v(pin$k)) / (2 * pi * probe_frequency)
        echo "tap_load_{$state}_{$k}_ff = $&load"
        if const.flip = 0
          if load > const.on
            let const.on = load
          end
        else
          if load > const.off
            let const.off = load
          end
        end
      end
    end
  end
end
if const.sane = 1
  echo "tap_load_ff = $&const.off"
  echo "tap_load_on_ff = $&const.on"
end
.endc
.end
