# A row whose gate length is written as text.
base = "pair_nfet_01v8_w2_l1_f4_abba"
error = "groups[0].rows[0].l must be a length in um"
record_text = '''
{"cell": "pair_nfet_01v8_w2_l1_f4_abba",
 "groups": [{"name": "pair", "tap": "p", "contact_pitch": 0.36, "box": [0.865, 1.77, 15.045, 3.77],
             "rows": [{"name": "pair", "active": [2.695, 1.77, 13.215, 3.77], "l": "1.0"}]}]}
'''
