# Three devices on a shared gate in three rows, in the default order AB, CC, BA.
primitive = "CommonCentroid"
parameters = { kind = "nfet_01v8", w = 1.0, l = 1.0, units = [2, 2, 2], rows = 3, shared_gate = true }
off_axes = []
