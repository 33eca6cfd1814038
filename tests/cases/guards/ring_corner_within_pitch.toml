# The lower left corner of the ring cut away up to 0.715 um, so the two sides end 0.25 um apart
# in x and in y, 0.354 um corner to corner.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = []

[[edit]]
erase = "tap"
box = [-1.0, -1.0, 0.715, 0.715]
