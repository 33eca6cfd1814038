# The two-row array with A in the top row and B in the bottom row.
primitive = "CommonCentroid"
parameters = { kind = "nfet_01v8", w = 1.0, l = 1.0, units = [4, 4], pattern = "AAAA/BBBB" }
off_axes = ["y"]
