# The pair without the poly and diffusion of its left end dummy.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["row pair has no dummy at its left end"]
places = [[2.145, 3.225]]

[[edit]]
erase = "poly"
box = [0.6, 0.5, 2.145, 4.4]

[[edit]]
erase = "diff"
box = [0.6, 2.0, 2.145, 4.5]
