# The pair recorded as an array of its one row, which has no dummy row above or below it.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["array pair has no dummy row above it", "array pair has no dummy row below it"]
places = [[7.405, 2.225], [7.405, 4.225]]
record_text = '''
{"cell": "pair_nfet_01v8_w2_l1_f4_abba",
 "groups": [{"name": "pair", "tap": "p", "contact_pitch": 0.36, "box": [0.865, 2.225, 13.945, 4.225],
             "rows": [{"name": "pair", "active": [2.145, 2.225, 12.665, 4.225], "l": 1.0}],
             "arrays": [{"name": "pair", "active": [2.145, 2.225, 12.665, 4.225], "l": 1.0}]}]}
'''
