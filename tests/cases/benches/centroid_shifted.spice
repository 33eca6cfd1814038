* array stand-in: two single kit devices of each device's total size, gate A 3 mV low
.subckt centroid_nfet_01v8_w1_l1_u4x4_abba_baab da db ga gb s b
VSHIFT ga gax 0.003
XA da gax s b sky130_fd_pr__nfet_01v8 w=8 l=1
XB db gb s b sky130_fd_pr__nfet_01v8 w=8 l=1
.ends
