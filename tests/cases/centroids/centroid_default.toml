# The two-row array of four units a device in its default order, ABAB over BABA.
primitive = "CommonCentroid"
parameters = { kind = "nfet_01v8", w = 1.0, l = 1.0 }
off_axes = []
