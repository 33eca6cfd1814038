# The 1:2 mirror with both output units right of the diode.
primitive = "Mirror"
parameters = { kind = "pfet_01v8_lvt", w = 2.0, l = 2.0, ratios = [1, 2], pattern = "ABB" }
off_axes = ["x"]
