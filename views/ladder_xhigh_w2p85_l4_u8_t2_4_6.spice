* ladder_xhigh_w2p85_l4_u8_t2_4_6: written by riolay.build from PolyLadder(width=2.85, length=4.0, units=8, taps=(2, 4, 6), dummies=True)
.subckt ladder_xhigh_w2p85_l4_u8_t2_4_6 LOW T2 T4 T6 HIGH B
XR1 LOW n1 B sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=4
XR2 n1 T2 B sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=4
XR3 T2 n3 B sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=4
XR4 n3 T4 B sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=4
XR5 T4 n5 B sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=4
XR6 n5 T6 B sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=4
XR7 T6 n7 B sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=4
XR8 n7 HIGH B sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=4
XD1 B B B sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=4
XD2 B B B sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=4
.ends ladder_xhigh_w2p85_l4_u8_t2_4_6
