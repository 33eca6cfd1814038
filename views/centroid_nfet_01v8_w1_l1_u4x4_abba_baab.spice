* centroid_nfet_01v8_w1_l1_u4x4_abba_baab: written by riolay.build from CommonCentroid(kind='nfet_01v8', w=1.0, l=1.0, units=(4, 4), pattern='ABBA/BAAB', rows=0, shared_gate=False, dummies=True, ring=True)
.subckt centroid_nfet_01v8_w1_l1_u4x4_abba_baab DA DB GA GB S B
XM0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM1 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM2 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM3 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM4 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM5 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM6 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM7 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM8 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM9 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM10 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM11 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM12 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM13 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM14 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=1
XM15 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=1
XD0 S B S B sky130_fd_pr__nfet_01v8 w=1 l=1
XD1 S B S B sky130_fd_pr__nfet_01v8 w=1 l=1
XD2 S B S B sky130_fd_pr__nfet_01v8 w=1 l=1
XD3 S B S B sky130_fd_pr__nfet_01v8 w=1 l=1
XR0 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XR1 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XR2 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XR3 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XR4 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XR5 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XR6 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XR7 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XR8 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XR9 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XR10 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XR11 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XR12 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XR13 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XR14 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XR15 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XR16 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XR17 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XR18 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XR19 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1
.ends centroid_nfet_01v8_w1_l1_u4x4_abba_baab
