* mos_pfet_01v8_lvt_w2_l2_f6: written by riolay.build from Mos(kind='pfet_01v8_lvt', w=2.0, l=2.0, fingers=6, dummies=False, ring=True)
.subckt mos_pfet_01v8_lvt_w2_l2_f6 D G S B
XM0 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM2 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM3 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM4 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM5 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
.ends mos_pfet_01v8_lvt_w2_l2_f6
