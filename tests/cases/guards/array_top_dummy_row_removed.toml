# The array without the poly and diffusion of its top dummy row.
base = "centroid_nfet_01v8_w1_l1_u4x4_abba_baab"
findings = ["array array has no dummy row above it"]
places = [[7.405, 11.1]]

[[edit]]
erase = "poly"
box = [0.5, 13.5, 14.5, 16.2]

[[edit]]
erase = "diff"
box = [0.5, 13.5, 14.5, 16.2]
