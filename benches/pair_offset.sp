input offset of the nfet_01v8 pair, balanced by feedback on gate B
.param vdd=1.8 vcm=0.9 itail=20u gain=1e7
.include ../build/primitives/pair_nfet_01v8_w2_l1_f4_abba.spice

VDD vdd 0 {vdd}
VCM ga 0 {vcm}
VDA vdd da 0
VDB vdd db 0
ITAIL s 0 {itail}
BGB gb 0 V = {vcm} + {gain} * (i(VDA) - i(VDB))
XDUT da db ga gb s 0 pair_nfet_01v8_w2_l1_f4_abba

.control
op
let offset = 1000 * (v(gb) - v(ga))
echo "offset_mv = $&offset"
.endc
.end
