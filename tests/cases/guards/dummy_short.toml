# The right end dummy's gate drawn 0.995 um long, one grid step short of the row's 1 um.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["row pair has no dummy at its right end"]

[[edit]]
erase = "poly"
box = [13.35, 1.0, 15.3, 5.0]

[[edit]]
add = "poly"
box = [13.765, 1.5, 14.76, 4.0]
