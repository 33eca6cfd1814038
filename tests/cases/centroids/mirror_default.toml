# The 1:2 mirror in its default order, BAB.
primitive = "Mirror"
parameters = { kind = "pfet_01v8_lvt", w = 2.0, l = 2.0, ratios = [1, 2] }
off_axes = []
