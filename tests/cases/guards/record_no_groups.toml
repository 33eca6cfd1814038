# A record with no groups: the cell has nothing to check.
base = "pair_nfet_01v8_w2_l1_f4_abba"
findings = []
record_text = '''
{"cell": "pair_nfet_01v8_w2_l1_f4_abba", "groups": []}
'''
