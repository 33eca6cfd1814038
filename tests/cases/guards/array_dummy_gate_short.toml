# The gate of the top dummy row over the top row's fourth finger drawn 0.995 um long, one grid
# step short of the array's 1 um.
base = "centroid_nfet_01v8_w1_l1_u4x4_abba_baab"
findings = ["array array has no dummy row above it"]
places = [[7.405, 11.1]]

[[edit]]
erase = "poly"
box = [6.265, 14.0, 7.265, 15.3]

[[edit]]
add = "poly"
box = [6.265, 14.135, 7.26, 15.3]
