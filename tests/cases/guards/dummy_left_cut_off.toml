# The diffusion of the left end strip cut 0.27 um wide next to the end dummy's gate, so the
# dummy lies on a piece of diffusion of its own.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["row pair has its left end dummy on separate diffusion"]
places = [[2.145, 3.225]]

[[edit]]
erase = "diff"
box = [2.145, 2.0, 2.415, 4.5]
