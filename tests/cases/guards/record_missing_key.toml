# A group without its contact pitch.
base = "pair_nfet_01v8_w2_l1_f4_abba"
error = "groups[0] lacks contact_pitch"
record_text = '''
{"cell": "pair_nfet_01v8_w2_l1_f4_abba",
 "groups": [{"name": "pair", "tap": "p", "box": [0.865, 2.225, 13.945, 4.225], "rows": [], "arrays": []}]}
'''
