# No schematic netlist.
missing = "schematic"
error = "schematic {schematic} is missing"
