# A mirror with a diode and two outputs of two units each, in its default order.
primitive = "Mirror"
parameters = { kind = "nfet_01v8", w = 1.0, l = 1.0, ratios = [2, 2, 2] }
off_axes = []
