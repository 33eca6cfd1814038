# The schematic's unit at tap 17 and the extracted netlist's unit at tap 21
# each one grid step longer.
miss = "sizes are compared as a multiset, so a size moved to another place in the string passes"
fault = true

[[edit]]
netlist = "schematic"
old = "XR17 TAP17 TAP16 VSS sky130_fd_pr__res_xhigh_po_5p73 L=2 "
new = "XR17 TAP17 TAP16 VSS sky130_fd_pr__res_xhigh_po_5p73 L=2.005 "

[[edit]]
netlist = "extracted"
old = "VSS__label9xt19 sky130_fd_pr__res_xhigh_po_5p73 l=2\n"
new = "VSS__label9xt19 sky130_fd_pr__res_xhigh_po_5p73 l=2.005\n"
