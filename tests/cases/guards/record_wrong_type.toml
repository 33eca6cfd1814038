# A row whose gate length is written as text.
base = "pair_nfet_01v8_w2_l1_f4_abba"
error = "groups[0].rows[0].l must be a length in um"
record_text = '''
{"cell": "pair_nfet_01v8_w2_l1_f4_abba",
 "groups": [{"name": "pair", "tap": "p", "contact_pitch": 0.36, "box": [0.865, 2.225, 13.945, 4.225],
             "rows": [{"name": "pair", "active": [2.145, 2.225, 12.665, 4.225], "l": "1.0"}],
             "arrays": []}]}
'''
