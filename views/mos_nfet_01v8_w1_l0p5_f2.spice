* mos_nfet_01v8_w1_l0p5_f2: written by riolay.build from Mos(kind='nfet_01v8', w=1.0, l=0.5, fingers=2, dummies=False, ring=True)
.subckt mos_nfet_01v8_w1_l0p5_f2 D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends mos_nfet_01v8_w1_l0p5_f2
