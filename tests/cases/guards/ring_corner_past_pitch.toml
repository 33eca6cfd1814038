# The lower left corner of the ring cut away up to 0.725 um, so the two sides end 0.26 um apart
# in x and in y, 0.368 um corner to corner.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["ring gap wider than the contact pitch 0.36 um"]

[[edit]]
erase = "tap"
box = [-1.0, -1.0, 0.725, 0.725]
