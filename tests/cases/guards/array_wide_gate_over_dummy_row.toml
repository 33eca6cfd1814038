# A 10.2 um wide gate above the top dummy row, farther from the array than the dummy row. The
# dummy row still counts.
base = "centroid_nfet_01v8_w1_l1_u4x4_abba_baab"
findings = []

[[edit]]
add = "diff"
box = [2.0, 16.0, 12.8, 16.3]

[[edit]]
add = "poly"
box = [2.3, 15.95, 12.5, 16.35]
