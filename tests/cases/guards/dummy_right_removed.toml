# The pair without the poly and diffusion of its right end dummy.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["row pair has no dummy at its right end"]
places = [[12.665, 3.225]]

[[edit]]
erase = "poly"
box = [12.665, 0.5, 14.2, 4.4]

[[edit]]
erase = "diff"
box = [12.665, 2.0, 14.2, 4.5]
