# The NMOS pair as the library draws it.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = []
