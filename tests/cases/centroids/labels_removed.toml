# The pair without any of its met1 labels.
primitive = "MosPair"
parameters = { kind = "nfet_01v8", w = 2.0, l = 1.0, fingers = 4 }
remove_labels = ["DA", "DB", "GA", "GB", "S", "B"]
error = "has no label"
