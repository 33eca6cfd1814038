# The pair in its default order, ABBA.
primitive = "MosPair"
parameters = { kind = "nfet_01v8", w = 2.0, l = 1.0, fingers = 4 }
off_axes = []
