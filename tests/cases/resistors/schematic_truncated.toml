# The schematic cut off after its last unit, before its .ends.
error = "schematic {schematic} ends inside subcircuit ladder, before its .ends"

[cut]
netlist = "schematic"
after = "XRDUMMY2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_5p73 L=2 mult=1 m=1\n"
