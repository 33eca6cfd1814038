# A record that names the pair of the other pattern, which the GDS does not hold.
base = "pair_nfet_01v8_w2_l1_f4_abba"
error = "names cell pair_nfet_01v8_w2_l1_f4_baab, which is not in GDS"
record_text = '''
{"cell": "pair_nfet_01v8_w2_l1_f4_baab", "groups": []}
'''
