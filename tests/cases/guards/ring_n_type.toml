# The pair's ring turned into an n ring: n+ implant and n-well in place of p+ implant.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["no closed p ring"]

[[edit]]
erase = "psdm"
box = [-1.0, -1.0, 17.0, 7.0]

[[edit]]
add = "nsdm"
box = [0.0, 0.0, 14.81, 6.395]

[[edit]]
add = "nwell"
box = [0.0, 0.0, 14.81, 6.395]
