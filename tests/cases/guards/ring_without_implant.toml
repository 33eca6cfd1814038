# The pair with its ring's p+ implant erased, so the tap is of neither type.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["no closed p ring"]

[[edit]]
erase = "psdm"
box = [-1.0, -1.0, 17.0, 7.0]
