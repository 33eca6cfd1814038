# The pair drawn inside an n-well, so its p+ ring ties the well rather than the substrate.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["no closed p ring"]

[[edit]]
add = "nwell"
box = [0.0, 0.0, 14.81, 6.395]
