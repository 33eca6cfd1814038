# The pair interleaved without mirroring: A leads B by one unit.
primitive = "MosPair"
parameters = { kind = "nfet_01v8", w = 2.0, l = 1.0, fingers = 4, pattern = "ABAB" }
off_axes = ["x"]
