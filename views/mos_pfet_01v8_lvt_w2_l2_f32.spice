* mos_pfet_01v8_lvt_w2_l2_f32: written by riolay.build from Mos(kind='pfet_01v8_lvt', w=2.0, l=2.0, fingers=32, dummies=False, ring=True)
.subckt mos_pfet_01v8_lvt_w2_l2_f32 D G S B
XM0 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM2 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM3 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM4 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM5 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM6 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM7 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM8 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM9 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM10 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM11 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM12 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM13 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM14 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM15 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM16 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM17 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM18 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM19 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM20 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM21 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM22 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM23 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM24 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM25 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM26 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM27 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM28 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM29 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM30 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM31 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
.ends mos_pfet_01v8_lvt_w2_l2_f32
