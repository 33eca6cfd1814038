# The same, with the cell named, so that the other subcircuit's unit is left out.
cell = "ladder"
findings = []

[[edit]]
netlist = "schematic"
old = ".ends\n"
new = ".ends\n.subckt spare A B\nXR1 A B B sky130_fd_pr__res_xhigh_po_5p73 L=4 mult=1 m=1\n.ends\n"
