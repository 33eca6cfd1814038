# The taps' MIM decoupling in both netlists, as xschem and Magic write it. The
# capacitors are no poly resistors, and LVS compares their area.
findings = []

[[edit]]
netlist = "schematic"
old = "XRDUMMY2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_5p73 L=2 mult=1 m=1\n"
new = """XRDUMMY2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_5p73 L=2 mult=1 m=1
XC16_1 TAP16 VSS sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
XC16_2 TAP16 VSS sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
"""

[[edit]]
netlist = "extracted"
old = "X5 net_69_39_5_08__a_13878_1016t0 net_75_6_1_08 VSS__label9xt10 sky130_fd_pr__res_xhigh_po_5p73 l=2\n"
new = """X5 net_69_39_5_08__a_13878_1016t0 net_75_6_1_08 VSS__label9xt10 sky130_fd_pr__res_xhigh_po_5p73 l=2
X60 TAP16__label0xt2 VSS__label9xt34 sky130_fd_pr__cap_mim_m3_1 l=23 w=23
X61 TAP16__label0xt3 VSS__label9xt33 sky130_fd_pr__cap_mim_m3_1 l=23 w=23
"""
