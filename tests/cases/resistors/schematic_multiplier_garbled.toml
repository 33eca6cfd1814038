# One unit of the schematic with a multiplier that is no number.
findings = ["schematic line 8: XR5 has m=one; each unit must be its own instance"]

[[edit]]
netlist = "schematic"
old = "XR5 N5 N4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=2 mult=1 m=1\n"
new = "XR5 N5 N4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=2 mult=1 m=one\n"
