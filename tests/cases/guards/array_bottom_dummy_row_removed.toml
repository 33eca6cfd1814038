# The array without the poly and diffusion of its bottom dummy row.
base = "centroid_nfet_01v8_w1_l1_u4x4_abba_baab"
findings = ["array array has no dummy row below it"]
places = [[7.405, 5.935]]

[[edit]]
erase = "poly"
box = [0.5, 0.6, 14.5, 3.2]

[[edit]]
erase = "diff"
box = [0.5, 0.6, 14.5, 3.2]
