# A gap of 2.005 um across the bottom of the ring, with the record's contact pitch set to the
# library's greatest, 2 um. Bridging grows the ring by 1 um, past the box 0.4 um inside it.
# The gap is one grid step wider than the pitch.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = ["ring gap wider than the contact pitch 2 um"]
record_text = '''
{"cell": "pair_nfet_01v8_w2_l1_f4_abba",
 "groups": [{"name": "pair", "tap": "p", "contact_pitch": 2.0, "box": [0.865, 2.225, 13.945, 4.225],
             "rows": [{"name": "pair", "active": [2.145, 2.225, 12.665, 4.225], "l": 1.0}],
             "arrays": []}]}
'''

[[edit]]
erase = "tap"
box = [7.0, 0.045, 9.005, 0.545]
