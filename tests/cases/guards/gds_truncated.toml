# The pair's GDS cut off after its first 200 bytes, inside the cell.
base = "pair_nfet_01v8_w2_l1_f4_abba"
gds_truncate = 200
error = "is garbled"
