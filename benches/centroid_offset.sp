input offset of the nfet_01v8 common-centroid array, balanced by feedback on gate B
.param vcm=0.9 itail=20u gain=1e7
.include ../build/primitives/centroid_nfet_01v8_w1_l1_u4x4_abba_baab.spice

VDD vdd 0 {vdd}
VCM ga 0 {vcm}
VDA vdd da 0
VDB vdd db 0
ITAIL s 0 {itail}
BGB gb 0 V = {vcm} + {gain} * (i(VDA) - i(VDB))
XDUT da db ga gb s 0 centroid_nfet_01v8_w1_l1_u4x4_abba_baab

.control
op
let offset = 1000 * (v(gb) - v(ga))
echo "offset_mv = $&offset"
.endc
.end
