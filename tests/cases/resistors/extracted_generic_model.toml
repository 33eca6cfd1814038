# One unit of the extracted netlist as the kit's generic model of the same size,
# which is another model.
findings = ["sky130_fd_pr__res_xhigh_po w=5.73 l=2: 0 in the schematic, 1 in the extracted netlist",
            "sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=2: 34 in the schematic, 33 in the extracted netlist"]

[[edit]]
netlist = "extracted"
old = "X5 net_69_39_5_08__a_13878_1016t0 net_75_6_1_08 VSS__label9xt10 sky130_fd_pr__res_xhigh_po_5p73 l=2\n"
new = "X5 net_69_39_5_08__a_13878_1016t0 net_75_6_1_08 VSS__label9xt10 sky130_fd_pr__res_xhigh_po w=5.73 l=2\n"
