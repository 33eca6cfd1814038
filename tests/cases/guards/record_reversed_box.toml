# A group whose box has its x edges swapped.
base = "pair_nfet_01v8_w2_l1_f4_abba"
error = "groups[0].box must be [x0, y0, x1, y1]"
record_text = '''
{"cell": "pair_nfet_01v8_w2_l1_f4_abba",
 "groups": [{"name": "pair", "tap": "p", "contact_pitch": 0.36, "box": [13.945, 2.225, 0.865, 4.225],
             "rows": [], "arrays": []}]}
'''
