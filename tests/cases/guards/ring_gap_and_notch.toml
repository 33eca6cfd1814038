# A 0.365 um gap across the bottom of the ring, and a 1 um notch that leaves the bottom only
# 0.075 um wide further along. The notch does not break the ring and is not reported.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["ring gap wider than the contact pitch 0.36 um"]
places = [[7.1825, 0.295]]

[[edit]]
erase = "tap"
box = [7.0, 0.045, 7.365, 0.545]

[[edit]]
erase = "tap"
box = [3.0, 0.2, 4.0, 0.6]
