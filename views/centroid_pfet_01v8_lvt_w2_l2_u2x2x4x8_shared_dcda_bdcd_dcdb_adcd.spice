* centroid_pfet_01v8_lvt_w2_l2_u2x2x4x8_shared_dcda_bdcd_dcdb_adcd: written by riolay.build from CommonCentroid(kind='pfet_01v8_lvt', w=2.0, l=2.0, units=(2, 2, 4, 8), pattern='', rows=4, shared_gate=True, dummies=True, ring=True)
.subckt centroid_pfet_01v8_lvt_w2_l2_u2x2x4x8_shared_dcda_bdcd_dcdb_adcd DA DB DC DD G S B
XM0 DD G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM1 DD G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM2 DC G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM3 DC G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM4 DD G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM5 DD G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM6 DA G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM7 DA G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM8 DB G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM9 DB G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM10 DD G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM11 DD G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM12 DC G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM13 DC G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM14 DD G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM15 DD G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM16 DD G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM17 DD G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM18 DC G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM19 DC G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM20 DD G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM21 DD G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM22 DB G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM23 DB G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM24 DA G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM25 DA G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM26 DD G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM27 DD G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM28 DC G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM29 DC G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM30 DD G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM31 DD G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XD0 S B S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XD1 S B S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XD2 S B S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XD3 S B S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XD4 S B S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XD5 S B S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XD6 S B S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XD7 S B S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR0 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR1 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR2 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR3 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR4 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR5 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR6 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR7 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR8 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR9 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR10 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR11 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR12 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR13 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR14 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR15 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR16 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR17 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR18 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XR19 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
.ends centroid_pfet_01v8_lvt_w2_l2_u2x2x4x8_shared_dcda_bdcd_dcdb_adcd
