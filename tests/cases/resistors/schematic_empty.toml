# An empty schematic netlist.
error = "schematic {schematic} holds 0 subcircuits; name one with --cell"

[[whole]]
netlist = "schematic"
text = ""
