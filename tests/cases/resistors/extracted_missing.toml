# No extracted netlist.
missing = "extracted"
error = "extracted netlist {extracted} is missing"
