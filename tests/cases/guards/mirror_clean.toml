# The PMOS mirror as the library draws it, with its n ring in the n-well.
base = "mirror_pfet_01v8_lvt_w2_l2_r1x2_bab"
findings = []
