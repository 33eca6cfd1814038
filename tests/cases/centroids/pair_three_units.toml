# The pair with three units a device, in the order ABABBA. Two devices with odd unit counts cannot
# share a centre on one row, so the library asks for a pattern here, and this one leaves both off it.
primitive = "MosPair"
parameters = { kind = "nfet_01v8", w = 2.0, l = 1.0, fingers = 6, pattern = "ABABBA" }
off_axes = ["x"]
