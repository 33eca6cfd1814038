# The NMOS common-centroid array as the library draws it, with a dummy row above and below.
base = "centroid_nfet_01v8_w1_l1_u4x4_abba_baab"
findings = []
