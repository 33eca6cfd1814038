# The pair's GDS cut off after its first 200 bytes, inside the cell.
primitive = "MosPair"
parameters = { kind = "nfet_01v8", w = 2.0, l = 1.0, fingers = 4 }
gds_truncate = 200
error = "is garbled"
