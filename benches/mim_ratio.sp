MIM array primitive, capacitance of each group at 1 MHz and the ratios of groups B and C to group A
.include ../build/primitives/mim_m3_s4_cbc_xax_cbc.spice

VTA ta 0 dc 0 ac 0
VTB tb 0 dc 0 ac 0
VTC tc 0 dc 0 ac 0
VBA ba 0 0
VBB bb 0 0
VBC bc 0 0
VDUM dum 0 0
XDUT ta ba tb bb tc bc dum mim_m3_s4_cbc_xax_cbc

.control
let freq = 1e6
let caps = vector(3)
let index = 0
foreach group a b c
  alter vta acmag=0
  alter vtb acmag=0
  alter vtc acmag=0
  alter vt$group acmag=1
  ac lin 1 $&freq $&freq
  let const.caps[const.index] = imag(i(vb$group)) / (2 * pi * freq)
  let const.index = const.index + 1
end
setplot const

let unit = caps[0] * 1e15
let ratio_b = caps[1] / caps[0]
let ratio_c = caps[2] / caps[0]
let error_b = 100 * (ratio_b / 2 - 1)
let error_c = 100 * (ratio_c / 4 - 1)
let worst = error_b
if abs(error_c) > abs(error_b)
  let worst = error_c
end
echo "c_unit_ff = $&unit"
echo "ratio_b = $&ratio_b"
echo "ratio_c = $&ratio_c"
echo "ratio_err_b_pct = $&error_b"
echo "ratio_err_c_pct = $&error_c"
echo "ratio_err_pct = $&worst"
.endc
.end
