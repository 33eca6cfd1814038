# Two gates at the left end: a 1 um gate 0.27 um from the row and a 0.3 um gate 1.53 um from it.
# The nearer one is the dummy. The diffusion runs on under both, and the left side of the ring
# moves out 1 um to clear it.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = []

[[edit]]
erase = "poly"
box = [0.6, 0.5, 2.145, 4.4]

[[edit]]
add = "diff"
box = [0.035, 2.225, 0.865, 4.225]

[[edit]]
add = "poly"
box = [0.875, 2.095, 1.875, 4.355]

[[edit]]
add = "poly"
box = [0.315, 2.095, 0.615, 4.355]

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
