# The pair's GDS removed after writing.
primitive = "MosPair"
parameters = { kind = "nfet_01v8", w = 2.0, l = 1.0, fingers = 4 }
missing = true
error = "is missing"
