# An array whose box reaches 0.005 um above its top row, so that no row lies at its top edge.
base = "centroid_nfet_01v8_w1_l1_u4x4_abba_baab"
error = "groups[0].arrays[0] (array) is not the bounding box of the rows inside it"
record_text = '''
{"cell": "centroid_nfet_01v8_w1_l1_u4x4_abba_baab",
 "groups": [{"name": "array", "tap": "p", "contact_pitch": 0.36, "box": [0.865, 1.77, 13.945, 15.265],
             "rows": [{"name": "row1", "active": [2.145, 10.1, 12.665, 11.1], "l": 1.0},
                      {"name": "row2", "active": [2.145, 5.935, 12.665, 6.935], "l": 1.0}],
             "arrays": [{"name": "array", "active": [2.145, 5.935, 12.665, 11.105], "l": 1.0}]}]}
'''
