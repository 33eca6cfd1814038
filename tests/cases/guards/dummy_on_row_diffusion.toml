# The left end dummy moved out to 1.0 um from the row, at the reach, on the row's own diffusion,
# which runs on under it; it still counts. The left side of the ring moves out 1 um.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = []

[[edit]]
move = "poly"
box = [0.6, 0.5, 2.145, 4.4]
by = [-1.0, 0.0]

[[edit]]
add = "diff"
box = [-0.135, 2.225, 0.865, 4.225]

[[edit]]
move = "tap"
box = [-1.0, -1.0, 0.7, 7.0]
by = [-1.0, 0.0]

[[edit]]
add = "tap"
box = [-0.3, 0.125, 0.7, 0.465]

[[edit]]
add = "tap"
box = [-0.3, 5.93, 0.7, 6.27]

[[edit]]
move = "psdm"
box = [-1.0, -1.0, 0.7, 7.0]
by = [-1.0, 0.0]

[[edit]]
add = "psdm"
box = [-0.3, 0.0, 0.7, 0.59]

[[edit]]
add = "psdm"
box = [-0.3, 5.805, 0.7, 6.395]
