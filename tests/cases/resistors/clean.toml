# The ladder's schematic and extracted netlist as they are built.
findings = []
