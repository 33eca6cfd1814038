# The right end dummy moved out to 1.005 um from the row, one grid step too far.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["row pair has no dummy at its right end"]
places = [[13.215, 2.77]]

[[edit]]
erase = "poly"
box = [13.35, 1.0, 15.3, 5.0]

[[edit]]
add = "diff"
box = [13.485, 1.77, 15.3, 3.77]

[[edit]]
add = "poly"
box = [14.22, 1.5, 15.22, 4.0]
