# The whole bottom of the ring erased, with the ends of both sides below 0.6 um.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["ring gap wider than the contact pitch 0.36 um"]

[[edit]]
erase = "tap"
box = [-1.0, -1.0, 17.0, 0.6]
