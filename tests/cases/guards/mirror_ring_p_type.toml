# The mirror's ring under p+ implant in place of n+, so it is not an n ring.
base = "mirror_pfet_01v8_lvt_w2_l2_r1x2_bab"
findings = ["no closed n ring"]

[[edit]]
erase = "nsdm"
box = [-1.0, -1.0, 22.5, 6.5]

[[edit]]
add = "psdm"
box = [0.0, 0.0, 20.36, 5.705]
