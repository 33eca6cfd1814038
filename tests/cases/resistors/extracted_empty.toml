# An empty extracted netlist.
error = "extracted netlist {extracted} holds no subcircuit ladder (it holds none)"

[[whole]]
netlist = "extracted"
text = ""
