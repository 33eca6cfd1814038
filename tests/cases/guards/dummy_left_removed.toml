# The pair without the poly and diffusion of its left end dummy.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["row pair has no dummy at its left end"]
places = [[2.695, 2.77]]

[[edit]]
erase = "poly"
box = [0.6, 1.0, 2.55, 5.0]

[[edit]]
erase = "diff"
box = [0.6, 1.0, 2.55, 5.0]
