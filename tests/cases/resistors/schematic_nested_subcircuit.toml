# A subcircuit defined inside the ladder's, whose unit is left out.
findings = []

[[edit]]
netlist = "schematic"
old = "XRDUMMY1 "
new = ".subckt spare A B\nXR1 A B B sky130_fd_pr__res_xhigh_po_5p73 L=4 mult=1 m=1\n.ends spare\nXRDUMMY1 "
