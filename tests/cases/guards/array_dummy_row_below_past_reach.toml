# The bottom dummy row moved down 3.84 um, so its gates end 7.005 um below the array, one grid
# step too far. The bottom of the ring moves down 4 um with it.
# The record's group box takes in the moved row, so only the reach rejects it.
base = "centroid_nfet_01v8_w1_l1_u4x4_abba_baab"
findings = ["array array has no dummy row below it"]
places = [[7.405, 5.935]]

record_text = '''
{"cell": "centroid_nfet_01v8_w1_l1_u4x4_abba_baab",
 "groups": [{"name": "array", "tap": "p", "contact_pitch": 0.36, "box": [0.865, -2.07, 13.945, 15.265],
             "rows": [{"name": "row1", "active": [2.145, 10.1, 12.665, 11.1], "l": 1.0},
                      {"name": "row2", "active": [2.145, 5.935, 12.665, 6.935], "l": 1.0}],
             "arrays": [{"name": "array", "active": [2.145, 5.935, 12.665, 11.1], "l": 1.0}]}]}
'''

[[edit]]
move = "poly"
box = [0.5, 0.6, 14.5, 3.2]
by = [0.0, -3.84]

[[edit]]
move = "diff"
box = [0.5, 0.6, 14.5, 3.2]
by = [0.0, -3.84]

[[edit]]
move = "tap"
box = [-1.0, -1.0, 18.0, 0.6]
by = [0.0, -4.0]

[[edit]]
add = "tap"
box = [0.125, -3.5, 0.465, 0.7]

[[edit]]
add = "tap"
box = [16.39, -3.5, 16.73, 0.7]

[[edit]]
move = "psdm"
box = [-1.0, -1.0, 18.0, 0.6]
by = [0.0, -4.0]

[[edit]]
add = "psdm"
box = [0.0, -3.5, 0.59, 0.7]

[[edit]]
add = "psdm"
box = [16.265, -3.5, 16.855, 0.7]
