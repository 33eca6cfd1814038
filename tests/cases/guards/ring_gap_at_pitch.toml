# A gap of 0.36 um across the bottom of the ring, equal to the contact pitch, which passes.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = []

[[edit]]
erase = "tap"
box = [7.0, 0.045, 7.36, 0.545]
