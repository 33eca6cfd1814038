# A gap of 0.365 um across the bottom of the ring, one grid step wider than the 0.36 um contact pitch.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["ring gap wider than the contact pitch 0.36 um"]
places = [[7.1825, 0.295]]

[[edit]]
erase = "tap"
box = [7.0, 0.045, 7.365, 0.545]
