# The top dummy row's gates over the top row's fourth and fifth fingers replaced by one gate from
# 7.265 um, which only abuts the fourth finger.
base = "centroid_nfet_01v8_w1_l1_u4x4_abba_baab"
findings = ["array array has no dummy row above it"]
places = [[7.405, 11.1]]

[[edit]]
erase = "poly"
box = [6.265, 14.0, 8.545, 15.3]

[[edit]]
add = "poly"
box = [7.265, 14.135, 8.265, 15.3]
