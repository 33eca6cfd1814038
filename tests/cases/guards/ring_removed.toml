# The pair with every tap shape erased.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["no closed p ring"]
places = [[7.405, 3.225]]

[[edit]]
erase = "tap"
box = [-1.0, -1.0, 17.0, 7.0]
