# The top dummy row moved up 3 um, out past the top of the ring, where it belongs to no group.
# It lies 6.165 um above the array, within the reach, but outside the ring it is no dummy row.
base = "centroid_nfet_01v8_w1_l1_u4x4_abba_baab"
findings = ["array array has no dummy row above it"]
places = [[7.405, 11.1]]

[[edit]]
move = "poly"
box = [0.5, 13.5, 14.5, 16.2]
by = [0.0, 3.0]

[[edit]]
move = "diff"
box = [0.5, 13.5, 14.5, 16.2]
by = [0.0, 3.0]
