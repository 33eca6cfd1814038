# An extracted netlist of the ladder's wiring alone.
error = "extracted netlist {extracted}: subcircuit ladder holds no poly resistor"

[[whole]]
netlist = "extracted"
text = ".subckt ladder TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 VDD VSS\nRw0 VDD VSS 2.60536\nCw0 TAP16 VSS 9.582e-17\n.ends ladder\n"
