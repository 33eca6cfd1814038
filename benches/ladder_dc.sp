reference ladder, tap errors and power at DC
.include ../build/schematics/ladder.spice

VDD vdd 0 {vdd}
XLADDER tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 vdd 0 ladder

.control
op
let full = v(vdd)

* A tap error e moves a transition of the differential input by 2e, and the LSB is VDD/16.
let half_lsb = full / 32
let worst = 0
foreach k 16 17 18 19 20 21 22 23
  let error = (v(tap$k) - $k * full / 32) / half_lsb
  echo "tap_lsb_$k = $&error"
  if abs(error) > worst
    let worst = abs(error)
  end
end
echo "tap_err_lsb = $&worst"

let power = -1e3 * full * vdd#branch
echo "ladder_power_mw = $&power"
.endc
.end
