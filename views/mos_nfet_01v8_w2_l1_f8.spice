* mos_nfet_01v8_w2_l1_f8: written by riolay.build from Mos(kind='nfet_01v8', w=2.0, l=1.0, fingers=8, dummies=False, ring=True)
.subckt mos_nfet_01v8_w2_l1_f8 D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM1 D G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM2 D G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM3 D G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM4 D G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM5 D G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM6 D G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM7 D G S B sky130_fd_pr__nfet_01v8 w=2 l=1
.ends mos_nfet_01v8_w2_l1_f8
