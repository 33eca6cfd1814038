* pair stand-in: two single kit devices of the pair's total size, gate A 3 mV low
.subckt pair_nfet_01v8_w2_l1_f4_abba da db ga gb s b
VSHIFT ga gax 0.003
XA da gax s b sky130_fd_pr__nfet_01v8 w=8 l=1
XB db gb s b sky130_fd_pr__nfet_01v8 w=8 l=1
.ends
