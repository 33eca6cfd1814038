# A 0.8 um gap in the top of the ring and a 0.4 um gap in its left side, each reported.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["ring gap wider than the contact pitch 0.36 um", "ring gap wider than the contact pitch 0.36 um"]
places = [[0.295, 3.2], [9.4, 6.1]]

[[edit]]
erase = "tap"
box = [9.0, 5.85, 9.8, 6.35]

[[edit]]
erase = "tap"
box = [0.045, 3.0, 0.545, 3.4]
