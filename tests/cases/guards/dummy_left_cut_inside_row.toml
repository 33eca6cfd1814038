# The left end strip cut 0.27 um wide from 0.055 um inside the row's active box, so the end
# dummy's own piece of diffusion keeps a sliver of the box but none of the row's gates.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["row pair has its left end dummy on separate diffusion"]
places = [[2.145, 3.225]]

[[edit]]
erase = "diff"
box = [2.2, 2.0, 2.47, 4.5]
