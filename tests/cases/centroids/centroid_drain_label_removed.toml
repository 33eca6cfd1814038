# The two-row array without the label of drain B, whose fingers are joined to the rest of their
# net only by the met2 trunk.
primitive = "CommonCentroid"
parameters = { kind = "nfet_01v8", w = 1.0, l = 1.0, units = [4, 4], pattern = "ABBA/BAAB" }
remove_labels = ["DB"]
error = "the drain of the transistor at"
