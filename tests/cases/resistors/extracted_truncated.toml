# The extracted netlist cut off inside the line of a unit.
error = "extracted netlist {extracted} ends inside subcircuit ladder, before its .ends"

[cut]
netlist = "extracted"
after = "X20 VSS__label9xt2 VSS__la"
