# The pair without the poly and diffusion of its right end dummy.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["row pair has no dummy at its right end"]
places = [[13.215, 2.77]]

[[edit]]
erase = "poly"
box = [13.35, 1.0, 15.3, 5.0]

[[edit]]
erase = "diff"
box = [13.35, 1.0, 15.3, 5.0]
