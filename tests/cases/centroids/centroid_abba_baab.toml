# The two-row array in the order ABBA over BAAB.
primitive = "CommonCentroid"
parameters = { kind = "nfet_01v8", w = 1.0, l = 1.0, units = [4, 4], pattern = "ABBA/BAAB" }
off_axes = []
