# The top dummy row's gates over the top row's fourth and fifth fingers replaced by one gate from
# 7.26 um, which still overlaps the fourth finger by one grid step.
base = "centroid_nfet_01v8_w1_l1_u4x4_abba_baab"
findings = []

[[edit]]
erase = "poly"
box = [6.265, 14.0, 8.545, 15.3]

[[edit]]
add = "poly"
box = [7.26, 14.135, 8.26, 15.3]
