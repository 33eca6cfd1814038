# The check asked for a cell that neither netlist holds.
cell = "cmp_block_p"
error = "schematic {schematic} holds no subcircuit cmp_block_p (it holds ladder)"
