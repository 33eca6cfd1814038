poly ladder primitive, tap errors and unit resistance at DC
.include ../build/primitives/ladder_xhigh_w2p85_l4_u8_t2_4_6.spice

VDD vdd 0 {vdd}
XDUT 0 tap2 tap4 tap6 vdd 0 ladder_xhigh_w2p85_l4_u8_t2_4_6

.control
op
let full = v(vdd)
let worst = 0
foreach k 2 4 6
  let error = 100 * (v(tap$k) / full - $k / 8)
  echo "tap_pct_$k = $&error"
  if abs(error) > worst
    let worst = abs(error)
  end
end
echo "tap_err_pct = $&worst"

let unit = -full / vdd#branch / 8
echo "unit_ohm = $&unit"
.endc
.end
