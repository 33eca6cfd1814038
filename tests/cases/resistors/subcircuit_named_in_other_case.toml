# The cell named in upper case, as SPICE reads names without case.
cell = "LADDER"
findings = []
