# The pair without the label of drain B, so that the B fingers cannot be named.
primitive = "MosPair"
parameters = { kind = "nfet_01v8", w = 2.0, l = 1.0, fingers = 4 }
remove_labels = ["DB"]
error = "the drain of the transistor at (5.485, 3.225) um has no label"
