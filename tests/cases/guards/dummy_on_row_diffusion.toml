# Both end dummies moved onto the row's own diffusion, one finger pitch (1.28 um) from the
# outer fingers, so each abuts the row's active box.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = []

[[edit]]
erase = "poly"
box = [0.6, 1.0, 2.55, 5.0]

[[edit]]
erase = "diff"
box = [0.6, 1.0, 2.55, 5.0]

[[edit]]
erase = "poly"
box = [13.35, 1.0, 15.3, 5.0]

[[edit]]
erase = "diff"
box = [13.35, 1.0, 15.3, 5.0]

[[edit]]
add = "diff"
box = [1.415, 1.77, 2.695, 3.77]

[[edit]]
add = "poly"
box = [1.695, 1.64, 2.695, 3.9]

[[edit]]
add = "diff"
box = [13.215, 1.77, 14.495, 3.77]

[[edit]]
add = "poly"
box = [13.215, 1.64, 14.215, 3.9]
