# The two-row array with A on the left and B on the right of both rows.
primitive = "CommonCentroid"
parameters = { kind = "nfet_01v8", w = 1.0, l = 1.0, units = [4, 4], pattern = "AABB/AABB" }
off_axes = ["x"]
