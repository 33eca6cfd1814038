* mos_nfet_01v8_w1_l1_f16: written by riolay.build from Mos(kind='nfet_01v8', w=1.0, l=1.0, fingers=16, dummies=False, ring=True)
.subckt mos_nfet_01v8_w1_l1_f16 D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM2 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM3 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM4 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM5 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM6 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM7 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM8 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM9 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM10 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM11 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM12 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM13 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM14 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM15 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
.ends mos_nfet_01v8_w1_l1_f16
