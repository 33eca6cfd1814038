# Each device of the pair grouped on one side of the row.
# A holds fingers 0 to 3 and B fingers 4 to 7 at a pitch of l + 0.28 um = 1.28 um, so the centroid
# of A lies two pitches, 2.56 um, left of the centre of fingers 0 to 7.
primitive = "MosPair"
parameters = { kind = "nfet_01v8", w = 2.0, l = 1.0, fingers = 4, pattern = "AABB" }
off_axes = ["x"]
hand = { device = "DA", x = -2.56, y = 0.0 }
