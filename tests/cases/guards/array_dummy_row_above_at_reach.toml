# The top dummy row moved up 3.835 um, so its gates start 7.0 um above the array; it still counts.
# The top of the ring moves up 4 um with it.
# The record's group box takes in the moved row, as the library would record it.
base = "centroid_nfet_01v8_w1_l1_u4x4_abba_baab"
findings = []

record_text = '''
{"cell": "centroid_nfet_01v8_w1_l1_u4x4_abba_baab",
 "groups": [{"name": "array", "tap": "p", "contact_pitch": 0.36, "box": [0.865, 1.77, 13.945, 19.1],
             "rows": [{"name": "row1", "active": [2.145, 10.1, 12.665, 11.1], "l": 1.0},
                      {"name": "row2", "active": [2.145, 5.935, 12.665, 6.935], "l": 1.0}],
             "arrays": [{"name": "array", "active": [2.145, 5.935, 12.665, 11.1], "l": 1.0}]}]}
'''

[[edit]]
move = "poly"
box = [0.5, 13.5, 14.5, 16.2]
by = [0.0, 3.835]

[[edit]]
move = "diff"
box = [0.5, 13.5, 14.5, 16.2]
by = [0.0, 3.835]

[[edit]]
move = "tap"
box = [-1.0, 16.0, 18.0, 18.0]
by = [0.0, 4.0]

[[edit]]
add = "tap"
box = [0.125, 15.9, 0.465, 20.1]

[[edit]]
add = "tap"
box = [16.39, 15.9, 16.73, 20.1]

[[edit]]
move = "psdm"
box = [-1.0, 16.0, 18.0, 18.0]
by = [0.0, 4.0]

[[edit]]
add = "psdm"
box = [0.0, 15.9, 0.59, 20.1]

[[edit]]
add = "psdm"
box = [16.265, 15.9, 16.855, 20.1]
