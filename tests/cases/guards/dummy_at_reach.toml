# The right end dummy moved out to 1.0 um from the row, on a longer diffusion; it still counts.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = []

[[edit]]
erase = "poly"
box = [13.35, 1.0, 15.3, 5.0]

[[edit]]
add = "diff"
box = [13.485, 1.77, 15.3, 3.77]

[[edit]]
add = "poly"
box = [14.215, 1.5, 15.215, 4.0]
