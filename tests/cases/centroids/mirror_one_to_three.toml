# The 1:3 mirror in the order BABB. Two devices with odd unit counts cannot share a centre on one
# row, so the library asks for a pattern here, and this one leaves both off it.
primitive = "Mirror"
parameters = { kind = "pfet_01v8_lvt", w = 2.0, l = 2.0, ratios = [1, 3], pattern = "BABB" }
off_axes = ["x"]
