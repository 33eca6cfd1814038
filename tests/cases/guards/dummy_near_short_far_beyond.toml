# Two gates at the left end: a 0.5 um gate 0.27 um from the row and a 1 um gate 1.095 um from it.
# Neither is a dummy.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["row pair has no dummy at its left end"]
places = [[2.695, 2.77]]

[[edit]]
erase = "poly"
box = [0.6, 1.0, 2.55, 5.0]

[[edit]]
add = "diff"
box = [0.5, 1.77, 0.865, 3.77]

[[edit]]
add = "poly"
box = [1.925, 1.5, 2.425, 4.0]

[[edit]]
add = "poly"
box = [0.6, 1.5, 1.6, 4.0]
