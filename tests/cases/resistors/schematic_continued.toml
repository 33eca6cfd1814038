# One unit of the schematic written over two lines, with spaces around its
# equals signs and its parameters in upper case.
findings = []

[[edit]]
netlist = "schematic"
old = "XR5 N5 N4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=2 mult=1 m=1\n"
new = "XR5 N5 N4 VSS sky130_fd_pr__res_xhigh_po_5p73\n* length and multiplier\n+ L = 2 MULT=1 M=1\n"
