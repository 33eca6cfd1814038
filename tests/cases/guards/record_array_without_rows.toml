# An array over the pair's row with the row left out of the record, so the array holds no rows.
base = "pair_nfet_01v8_w2_l1_f4_abba"
error = "groups[0].arrays[0] (pair) is not the bounding box of the rows inside it"
record_text = '''
{"cell": "pair_nfet_01v8_w2_l1_f4_abba",
 "groups": [{"name": "pair", "tap": "p", "contact_pitch": 0.36, "box": [0.865, 2.225, 13.945, 4.225],
             "rows": [], "arrays": [{"name": "pair", "active": [2.145, 2.225, 12.665, 4.225], "l": 1.0}]}]}
'''
