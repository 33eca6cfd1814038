* pair_nfet_01v8_w2_l1_f4_abba: written by riolay.build from MosPair(kind='nfet_01v8', w=2.0, l=1.0, fingers=4, pattern='', dummies=True, ring=True)
.subckt pair_nfet_01v8_w2_l1_f4_abba DA DB GA GB S B
XM0 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM1 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM2 DB GB S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM3 DB GB S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM4 DB GB S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM5 DB GB S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM6 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM7 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=1
XD0 S B S B sky130_fd_pr__nfet_01v8 w=2 l=1
XD1 S B S B sky130_fd_pr__nfet_01v8 w=2 l=1
.ends pair_nfet_01v8_w2_l1_f4_abba
