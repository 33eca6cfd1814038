# A record cut off mid-write.
base = "pair_nfet_01v8_w2_l1_f4_abba"
error = "is not JSON"
record_text = '''
{
 "cell": "pair_nfet_01v8_w2_l1_f4_abba",
 "groups": [
  {
   "name": "pair",
   "tap": "p",
'''
