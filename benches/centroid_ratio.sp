ratio error of each output of the pfet_01v8_lvt common-centroid mirror, 2:2:4:8 units, outputs at VDD/2
.param iin=20u
.include ../build/primitives/centroid_pfet_01v8_lvt_w2_l2_u2x2x4x8_shared_dcda_bdcd_dcdb_adcd.spice

* device A is the diode, B, C and D give one, two and four times its current
VDD vdd 0 {vdd}
IIN da 0 {iin}
VB db 0 {vdd/2}
VC dc 0 {vdd/2}
VD dd 0 {vdd/2}
XDUT da db dc dd da vdd vdd centroid_pfet_01v8_lvt_w2_l2_u2x2x4x8_shared_dcda_bdcd_dcdb_adcd

.control
op
let error_b = 100 * (i(vb) / @iin[dc] - 1)
let error_c = 100 * (i(vc) / (2 * @iin[dc]) - 1)
let error_d = 100 * (i(vd) / (4 * @iin[dc]) - 1)
echo "ratio_err_b_pct = $&error_b"
echo "ratio_err_c_pct = $&error_c"
echo "ratio_err_d_pct = $&error_d"
.endc
.end
