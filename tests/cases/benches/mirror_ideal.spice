* ideal 1:2 mirror stand-in, output gain set by {ratio}
.subckt mirror_pfet_01v8_lvt_w2_l2_r1x2_bab d0 d1 s b
VDIODE s d0 0.7
FOUT s d1 VDIODE {ratio}
.ends
