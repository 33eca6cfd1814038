mirror ratio error, pfet_01v8_lvt mirror 1:2, output at VDD/2
.param vdd=1.8 iin=10u
.include ../build/primitives/mirror_pfet_01v8_lvt_w2_l2_r1x2_bab.spice

VDD vdd 0 {vdd}
IIN d0 0 {iin}
VOUT d1 0 {vdd/2}
XDUT d0 d1 vdd vdd mirror_pfet_01v8_lvt_w2_l2_r1x2_bab

.control
op
let ratio = i(vout) / @iin[dc]
let error = 100 * (ratio / 2 - 1)
echo "ratio_err_pct = $&error"
.endc
.end
