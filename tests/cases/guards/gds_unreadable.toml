# A .gds file that holds a line of text.
base = "pair_nfet_01v8_w2_l1_f4_abba"
gds_text = "This is a note, not a GDS stream.\n"
error = "is not a GDS file"
