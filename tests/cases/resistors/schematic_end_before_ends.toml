# The schematic's deck closed by .end before the subcircuit's .ends.
error = "schematic {schematic} ends inside subcircuit ladder, before its .ends"

[[edit]]
netlist = "schematic"
old = ".ends\n"
new = ".end\n.ends\n"
