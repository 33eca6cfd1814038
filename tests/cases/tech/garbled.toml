# A table cut off mid-edit: the [layers] header never closes.

[grid]
dbu_um = 0.001
step_um = 0.005

[layers
nwell = [64, 20]
diff = [65, 20
