# One unit of the extracted netlist 1 nm longer, off the drawing grid.
findings = ["extracted netlist line 8: X5 has l=2.001, finer than the 5 nm grid"]

[[edit]]
netlist = "extracted"
old = "X5 net_69_39_5_08__a_13878_1016t0 net_75_6_1_08 VSS__label9xt10 sky130_fd_pr__res_xhigh_po_5p73 l=2\n"
new = "X5 net_69_39_5_08__a_13878_1016t0 net_75_6_1_08 VSS__label9xt10 sky130_fd_pr__res_xhigh_po_5p73 l=2.001\n"
