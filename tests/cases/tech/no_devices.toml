# The shipped SKY130 table without its [devices] section.
# Rule names follow the kit's design rule manual.

[grid]
dbu_um = 0.001
step_um = 0.005

[layers]
nwell = [64, 20]
diff = [65, 20]
tap = [65, 44]
poly = [66, 20]
licon = [66, 44]
li1 = [67, 20]
li1_label = [67, 5]
li1_pin = [67, 16]
mcon = [67, 44]
met1 = [68, 20]
met1_label = [68, 5]
met1_pin = [68, 16]
via = [68, 44]
met2 = [69, 20]
met2_label = [69, 5]
met2_pin = [69, 16]
nsdm = [93, 44]
psdm = [94, 20]
npc = [95, 20]
lvtn = [125, 44]
boundary = [235, 4]

[rules]
diff_width = 0.15            # difftap.1
diff_space = 0.27            # difftap.3
poly_width = 0.15            # poly.1a
poly_space = 0.21            # poly.2
poly_endcap = 0.13           # poly.8
licon_size = 0.17            # licon.1
licon_space = 0.17           # licon.2
licon_diff_enclosure = 0.06  # licon.5c, kept on every side
licon_gate_space = 0.055     # licon.11
licon_poly_enclosure = 0.05  # licon.8
licon_poly_end = 0.08        # licon.8a
licon_tap_end = 0.12         # licon.7
poly_licon_diff_space = 0.235  # licon.14 and its p+ variant
npc_enclosure = 0.10         # licon.15
li1_width = 0.17             # li.1
li1_space = 0.17             # li.3
li1_licon_end = 0.08         # li.5
li1_area = 0.0561            # li.6
mcon_size = 0.17             # ct.1
mcon_space = 0.19            # ct.2
met1_width = 0.14            # m1.1
met1_space = 0.14            # m1.2
met1_mcon_enclosure = 0.03   # m1.4
met1_mcon_end = 0.06         # m1.5
met1_area = 0.083            # m1.6
implant_enclosure = 0.125    # nsd.5a, psd.5a
implant_width = 0.38         # nsd.1, psd.1
nwell_enclosure = 0.18       # difftap.8, difftap.10
lvtn_enclosure = 0.18        # lvtn.4b
ring_clearance = 0.40        # own rule: device diffusion to ring tap, room for both implants
ring_wire_clearance = 0.30   # own rule: device li1, poly and met1 to ring

# Bounds of the library's own drawing, beyond the kit's.
[library]
fingers = [1, 64]
ring_width = [0.34, 2.0]
contact_pitch = [0.36, 2.0]
mirror_units = [1, 16]
mirror_outputs = [1, 8]
