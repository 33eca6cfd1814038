# The record without its GDS.
base = "pair_nfet_01v8_w2_l1_f4_abba"
missing = "gds"
error = "is missing"
