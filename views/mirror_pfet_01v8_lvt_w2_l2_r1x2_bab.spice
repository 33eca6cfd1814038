* mirror_pfet_01v8_lvt_w2_l2_r1x2_bab: written by riolay.build from Mirror(kind='pfet_01v8_lvt', w=2.0, l=2.0, ratios=(1, 2), pattern='', dummies=True, ring=True)
.subckt mirror_pfet_01v8_lvt_w2_l2_r1x2_bab D0 D1 S B
XM0 D1 D0 S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM1 D1 D0 S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM2 D0 D0 S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM3 D0 D0 S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM4 D1 D0 S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM5 D1 D0 S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XD0 S B S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XD1 S B S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
.ends mirror_pfet_01v8_lvt_w2_l2_r1x2_bab
