# One unit of the schematic one grid step longer than the layout's.
findings = ["sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=2: 33 in the schematic, 34 in the extracted netlist",
            "sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=2.005: 1 in the schematic, 0 in the extracted netlist"]

[[edit]]
netlist = "schematic"
old = "XR5 N5 N4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=2 mult=1 m=1\n"
new = "XR5 N5 N4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=2.005 mult=1 m=1\n"
