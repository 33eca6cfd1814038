# A 10.2 um wide gate between the top row and the top dummy row, nearer to the array than the
# dummy row. The dummy row still counts.
base = "centroid_nfet_01v8_w1_l1_u4x4_abba_baab"
findings = []

[[edit]]
add = "diff"
box = [2.0, 12.3, 12.8, 12.8]

[[edit]]
add = "poly"
box = [2.3, 12.2, 12.5, 12.9]
