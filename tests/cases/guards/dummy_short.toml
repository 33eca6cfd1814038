# The right end dummy's gate drawn 0.995 um long, one grid step short of the row's 1 um.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["row pair has no dummy at its right end"]
places = [[12.665, 3.225]]

[[edit]]
erase = "poly"
box = [12.665, 0.5, 14.2, 4.4]

[[edit]]
add = "poly"
box = [12.665, 2.095, 13.66, 4.355]
