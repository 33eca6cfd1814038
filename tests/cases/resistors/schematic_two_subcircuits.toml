# A schematic netlist that holds a second subcircuit, with no cell named.
error = "schematic {schematic} holds 2 subcircuits (ladder, spare); name one with --cell"

[[edit]]
netlist = "schematic"
old = ".ends\n"
new = ".ends\n.subckt spare A B\nXR1 A B B sky130_fd_pr__res_xhigh_po_5p73 L=4 mult=1 m=1\n.ends\n"
