# A group whose tap is neither p nor n.
base = "pair_nfet_01v8_w2_l1_f4_abba"
error = "groups[0].tap must be 'p' or 'n'"
record_text = '''
{"cell": "pair_nfet_01v8_w2_l1_f4_abba",
 "groups": [{"name": "pair", "tap": "pwell", "contact_pitch": 0.36, "box": [0.865, 2.225, 13.945, 4.225],
             "rows": [], "arrays": []}]}
'''
