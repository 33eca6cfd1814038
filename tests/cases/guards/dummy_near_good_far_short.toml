# Two gates at the left end: a 1 um gate 0.27 um from the row and a 0.3 um gate 1.53 um from it.
# The nearer one is the dummy.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = []

[[edit]]
erase = "poly"
box = [0.6, 1.0, 2.55, 5.0]

[[edit]]
add = "poly"
box = [1.425, 1.5, 2.425, 4.0]

[[edit]]
add = "poly"
box = [0.865, 1.5, 1.165, 4.0]
