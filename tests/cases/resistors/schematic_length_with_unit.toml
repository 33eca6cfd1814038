# One unit of the schematic with its length in metres, as ngspice would read 2u.
findings = ["schematic line 8: XR5 has l=2u, which is not a plain number in um",
            "sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=2: 33 in the schematic, 34 in the extracted netlist"]

[[edit]]
netlist = "schematic"
old = "XR5 N5 N4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=2 mult=1 m=1\n"
new = "XR5 N5 N4 VSS sky130_fd_pr__res_xhigh_po_5p73 L=2u mult=1 m=1\n"
