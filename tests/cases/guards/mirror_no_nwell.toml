# The PMOS mirror without its n-well, so its ring is n+ tap in the substrate and no n ring.
base = "mirror_pfet_01v8_lvt_w2_l2_r1x2_bab"
findings = ["no closed n ring"]
places = [[10.18, 2.88]]

[[edit]]
erase = "nwell"
box = [-1.0, -1.0, 22.5, 6.5]
