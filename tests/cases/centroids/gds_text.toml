# A .gds file that holds a line of text.
primitive = "MosPair"
parameters = { kind = "nfet_01v8", w = 2.0, l = 1.0, fingers = 4 }
gds_text = "This is a note, not a GDS stream.\n"
error = "is not a GDS file"
