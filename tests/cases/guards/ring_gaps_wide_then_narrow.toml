# Two gaps along the bottom of the ring: 0.5 um on the left and 0.36 um on the right, which passes.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["ring gap wider than the contact pitch 0.36 um"]
places = [[4.25, 0.295]]

[[edit]]
erase = "tap"
box = [4.0, 0.045, 4.5, 0.545]

[[edit]]
erase = "tap"
box = [10.0, 0.045, 10.36, 0.545]
