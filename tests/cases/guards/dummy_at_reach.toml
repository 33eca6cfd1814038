# The right end dummy moved out to 1.0 um from the row, on a longer diffusion; it still counts.
# The right side of the ring moves out 1 um with it.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = []

[[edit]]
move = "poly"
box = [12.665, 0.5, 14.2, 4.4]
by = [1.0, 0.0]

[[edit]]
add = "diff"
box = [13.945, 2.225, 14.945, 4.225]

[[edit]]
move = "tap"
box = [14.2, -1.0, 15.0, 7.0]
by = [1.0, 0.0]

[[edit]]
add = "tap"
box = [14.2, 0.125, 15.2, 0.465]

[[edit]]
add = "tap"
box = [14.2, 5.93, 15.2, 6.27]

[[edit]]
move = "psdm"
box = [14.2, -1.0, 15.0, 7.0]
by = [1.0, 0.0]

[[edit]]
add = "psdm"
box = [14.2, 0.0, 15.2, 0.59]

[[edit]]
add = "psdm"
box = [14.2, 5.805, 15.2, 6.395]
