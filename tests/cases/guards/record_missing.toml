# The GDS without its record.
base = "pair_nfet_01v8_w2_l1_f4_abba"
missing = "record"
error = "is missing"
