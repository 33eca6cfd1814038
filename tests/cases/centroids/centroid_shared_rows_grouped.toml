# Four devices on a shared gate, each device filling one of four rows.
primitive = "CommonCentroid"
off_axes = ["y"]

[parameters]
kind = "pfet_01v8_lvt"
w = 2.0
l = 2.0
units = [2, 2, 2, 2]
shared_gate = true
pattern = "AA/BB/CC/DD"
