# A schematic netlist that defines the ladder twice.
error = "schematic {schematic} defines subcircuit ladder twice"

[[edit]]
netlist = "schematic"
old = ".ends\n"
new = ".ends\n.subckt ladder A B\n.ends\n"
