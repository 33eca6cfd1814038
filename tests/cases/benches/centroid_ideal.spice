* ideal stand-in of the four-device array, output gains set by {gain_b}, {gain_c} and {gain_d}
.subckt centroid_pfet_01v8_lvt_w2_l2_u2x2x4x8_shared_dcda_bdcd_dcdb_adcd da db dc dd g s b
VDIODE s da 0.7
FB s db VDIODE {gain_b}
FC s dc VDIODE {gain_c}
FD s dd VDIODE {gain_d}
.ends
