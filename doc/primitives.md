# Primitives

The MOS primitives draw one row of transistor fingers on shared diffusion, with the fingers vertical and the source and drain strips between them. Each strip carries a column of licons and a li1 strip. A strip's li1 runs past the end of the diffusion, over the poly strap where there is one, to the met1 bus of its net. Drains leave the row upwards and sources downwards, and li1 passes under the met1 buses of other nets, so any number of drain nets can share a row with only li1 and met1.

Each net has a bus level of its own on its side of the row. A bus spans only its own strips and gate contacts, so drains whose units lie apart in the row do not run beside each other, and it is tall enough (0.26 um) to take a via anywhere along it. A block reaches a bus from met2 through a via, or stretches it along its level, where no other net of the row runs.

Gates are joined by a poly strap above or below the row. The strap is contacted at the strips whose li1 leaves on the other side, so every gate contact has a free column, and the gate's met1 bus lies on the strap. A primitive with two gates, such as `MosPair`, contacts one above the row and one below it.

A matched row ends in a dummy finger of the same size at each end, on the row's own diffusion. The diffusion's edge stresses the fingers next to it, and in a row such as ABBA it would shift only A, so the dummy keeps every active finger one gate away from the edge and the devices see the same stress. The dummy's gate is tied to the body through the ring, and its outer strip is on the source. The gate runs out on the side of the strip next to it, past that side's last bus, where it is contacted and joined to the ring in li1. The SPICE view lists each dummy with its real terminals. Where both of its strips are on the source, LVS drops it as a shorted device. By default the row is closed by a `GuardRing` of the body's tap type, which is also the body port `B`, and a primitive with dummies needs its ring.

Every primitive is a frozen dataclass. Its constructor checks each parameter against the legal range of the kit's models or of the library, and against the 5 nm grid, and raises a `ValueError` that names the parameter and the range. The ranges are kept in `riolay/sky130.toml`.

| Member | Gives |
|---|---|
| `name` | The cell name, derived from the parameters |
| `ports` | The port names in subcircuit order |
| `layout(target=None)` | A klayout.db cell, in a new layout or in `target` |
| `spice()` | The subcircuit, one instance a finger and each dummy as its own instance |
| `lef()` | The abstract, with each labelled port as a pin on the metal of its label and all other metal of the primitive under OBS |
| `write(folder)` | `NAME.gds`, `NAME.spice`, `NAME.lef` and the record `NAME.groups.json` |

Every port is labelled in the top cell, on met1 except in `MimArray`. Layouts are drawn with their lower left corner at the origin.

The record names each ring and the matched rows inside it, with their boxes in um: a ringed group's diffusion, its tap type and contact pitch, each row with dummies by the box of its active diffusion and its gate length, and each array of such rows by the box of its rows. It is what the guard-ring and dummy check reads.

## Devices

| Kind | Model | w (um) | l (um) |
|---|---|---|---|
| `nfet_01v8` | `sky130_fd_pr__nfet_01v8` | 0.42 to 1000 | 0.15 to 20 |
| `nfet_01v8_lvt` | `sky130_fd_pr__nfet_01v8_lvt` | 0.42 to 1000 | 0.15 to 20 |
| `pfet_01v8` | `sky130_fd_pr__pfet_01v8` | 0.42 to 1000 | 0.15 to 20 |
| `pfet_01v8_lvt` | `sky130_fd_pr__pfet_01v8_lvt` | 0.42 to 1000 | 0.35 to 20 |

The width is that of one finger. The low-threshold kinds are covered by the `lvtn` marker with its enclosure.

## Mos

One transistor of `fingers` fingers, 1 to 64. The gate is contacted above the row, with the drain bus above the gate bus and the source bus below the row. `dummies` (default off) adds an end dummy at each side, and `ring` (default on) closes the row in a guard ring.

| Port | Net |
|---|---|
| `D` | Drain |
| `G` | Gate |
| `S` | Source |
| `B` | Body, on the ring |

## MosPair

Two matched transistors A and B with a common source. The pattern is written in two-finger units, each a source, a drain and a source, so `fingers` is the count of each device, even and from 2 to 32. With the default pattern the units are placed about the middle of the row, for example `ABBA` for four fingers a device. Gate A is contacted above the row and gate B below it. Dummies are on by default.

| Port | Net |
|---|---|
| `DA`, `DB` | Drains of A and B |
| `GA`, `GB` | Gates of A and B |
| `S` | Common source |
| `B` | Body and dummies, on the ring |

## Mirror

A current mirror on one row, with gate and source shared and the drains separate. `ratios` gives the two-finger units of each device, 1 to 16 each, for the diode and 1 to 8 outputs. The first device is diode-connected, so its drain `D0` is also the gate, and its bus lies on the gate strap. Devices with an even count of units are split about the middle of the row and those with an odd count keep one unit at the middle, so a ratio of 1:2 is placed as `BAB`. `pattern` names another order, with the letters A, B, C and so on in the order of `ratios`.

| Port | Net |
|---|---|
| `D0` | Diode-connected input and the common gate |
| `D1` to `Dn` | Outputs |
| `S` | Common source |
| `B` | Body and dummies, on the ring |

## CommonCentroid

Two to four matched devices of one kind and size in rows of two-finger units, one row above another. `units` gives the units of each device, 1 to 32, for devices A, B, C and D in that order. `pattern` lists the rows from top to bottom, separated by `/`, for example `ABBA/BAAB`. Without a pattern, the units are placed in `rows` rows (2 by default, up to 8) in an order that is symmetric about the centre of the array: read row by row, the second half is the first half reversed, so each unit has a partner mirrored through the centre and every device's centroid lies there. Each device's units are spread evenly along the first half. One device may have an odd count, and its odd unit takes the centre of an array of odd rows and columns. Two odd counts need a pattern.

The devices share the source. With `shared_gate` they also share one gate, as in a mirror or a set of current sources, and the gate is contacted above each row. Otherwise there are two devices, with gate A contacted above each row and gate B below it. Every drain has a bus level of its own above the rows, at the same level in every row. The rows are joined by vertical met2 trunks to the right of the array, one for each net, with a via on each row's bus.

With `dummies` (the default) every row ends in dummies as above, and a dummy row lies above and below the array at the rows' pitch, finger for finger over the rows and their end dummies. Its gates and strips are all on the body. The record lists each row and the array as a whole.

The constructor refuses a pattern with a letter other than those of its devices, with the wrong count of a letter, with an empty row or with rows of unequal length, a `rows` that differs from the pattern's, a default that cannot be split into rows of equal length, and separate gates for more than two devices.

| Port | Net |
|---|---|
| `DA` to `DD` | Drains of the devices |
| `GA`, `GB` | Gates of A and B, without `shared_gate` |
| `G` | The common gate, with `shared_gate` |
| `S` | Common source |
| `B` | Body and dummies, on the ring |

## PolyLadder

A string of `units` equal `sky130_fd_pr__res_xhigh_po` resistors (2 to 64), the kit's p+ poly of 2 kohm a square. Each unit is a straight poly bar `width` wide, one of the kit's widths 0.35, 0.69, 1.41, 2.85 and 5.73 um, whose body between its contact heads is `length` long (0.51 to 100 um). The units stand side by side, 0.48 um apart, and are joined at alternate ends by met1 plates over their heads, so unit k runs from node k - 1 to node k. Node 0 is `LOW` and the last node `HIGH`. Each node listed in `taps` is brought out as a port named after its number. Nodes that are not taps keep their plates but no port.

Each head is a row of licon slots, 0.19 um by 2 um at a pitch of 0.71 um, under li1, with mcons to the met1 plate. The poly runs 0.08 um past the slots. The resistor marker covers the body only, and the urpm, p+ implant and npc layers cover the whole string. With `dummies` (the default) one more unit stands at each end, with both heads joined to the ring. A p+ guard ring closes the string 0.62 um from its poly, so that its implant keeps the p+ implant spacing from the string's own. The ring is the body `B`.

A bent unit reads longer in LVS than it simulates, so every unit is straight. The SPICE view gives each unit as its own instance of the width's model, for example `sky130_fd_pr__res_xhigh_po_5p73`, with `w` and `l`, and lists each dummy with all three terminals on `B`. Sign-off's LVS does not compare resistor bodies, so `python3 -m riolay.checks.resistors SCHEMATIC EXTRACTED` compares the count of units of each model, width and length in an extracted netlist with those of its schematic, on the 5 nm grid. It exits 0 when they agree, 1 on any difference or on a multiplier other than 1, and 2 when a netlist is missing, cannot be read or holds no poly resistor. It compares counts only, so a longer unit that has moved to another place in the string passes, and a case in `tests/cases/resistors/` is kept as a known miss for it.

The least length keeps the body that Magic extracts, 0.16 um shorter than the marker, at least 0.35 um long, which Magic's width rule for the resistor asks for.

| Port | Net |
|---|---|
| `LOW` | Node 0 |
| `Tk` | Node k, for each k in `taps` |
| `HIGH` | The last node |
| `B` | Body and dummies, on the ring |

## MimArray

An array of square units of the kit's MIM capacitor `sky130_fd_pr__cap_mim_m3_1`, with the units of each group placed about one centre. The capm is the top plate and the met3 below it the bottom plate. Each group has its own top and bottom plate, so that the array serves a binary-weighted capacitor DAC or a set of matched capacitors.

| Parameter | Default | Range | Gives |
|---|---|---|---|
| `side` | 4.0 | 2 to 30 um, on the 5 nm grid | The side of each unit's capm, the range of the kit's capacitor generator |
| `pattern` | `CBC/XAX/CBC` | Rows of equal length, separated by `/`, from the top | The place of each unit. The letters A, B, C and so on name the groups, from A without a gap, and X a dummy unit |
| `dummies` | True | True or False | A ring of dummy units one unit wide around the pattern |

| Port | Net |
|---|---|
| `TA`, `TB`, ... | Top plate of each group, labelled on met4 |
| `BA`, `BB`, ... | Bottom plate of each group, labelled on met3 |
| `DUM` | Both plates of every dummy unit, labelled on met3. It is present when the array has a dummy |

The units stand on a grid of equal pitch, so each group's centroid is the centroid of its places in the pattern. The constructor refuses a side out of range or off the grid, rows of unequal length, a letter other than A to W and X, a group letter that is skipped, a pattern with no group, and a group whose centroid is not the centre of the pattern. The default pattern gives groups of one, two and four units, each centred.

Each unit is a capm square of `side` on a met3 plate 0.14 um larger on every side. A via3 array at a pitch of 0.4 um, 0.14 um inside the capm, joins the capm to a met4 plate over it. The bottom plate leaves by a met3 stub at the middle of the unit's right side, through a via2 to a met2 lane in the channel to the right of its column. The lanes are ordered so that the lowest unit's lane lies nearest the column, and no stub crosses a lane. They run down to one met3 bus for each group below the array, with `DUM` lowest, and rise through a via2 to their own bus only. The top plate leaves by a met4 stub at the right end of its plate, up to a met4 lane in the channel above its row, which runs to one met3 bus for each group at the right of the array. The rightmost unit's lane lies lowest. A lane crosses the buses of other groups over them and drops through a via3 to its own. A dummy's met4 plate reaches a via3 on its own met3 stub, so that its plates are joined and it needs only its lane on met2. Every met3 stub and bus keeps 1.34 um from each capm that it does not surround, as Magic's capm.11 asks even of met3 on the capm's own net, and the met2 lanes need no such space. The column spacing is set by the stubs of a column's units, and the row spacing by the most lanes in one channel.

Beyond each unit's own plates, the top and bottom wiring of one group meets only where a met4 lane crosses a met2 lane. A top lane still passes beside the plates of the rows above and below its channel. Where those belong to its own group, their fringe adds to the group. Every unit carries the same 1.5 fF of its own met4 plate over its met3 plate in extraction, so the ratios are moved only by the lanes. The default array reads 0.035% at tt. Other patterns are not signed off. In `AB/BA` at 4 um, extraction gives group B 0.18 fF more wiring between its plates than group A, 0.25% of the group, since B's upper lane runs beside B's plate in the row above.

The SPICE view gives each unit as its own instance with `w` and `l` equal to `side` and no multiplier, top plate first, as Magic extracts the device (capm, then met3). Each dummy is listed with both terminals on `DUM`, and LVS drops it as a shorted device. The LEF pins lie on the metal of their labels: every met4 shape of a top plate and every met3 shape of a bottom plate or of `DUM`. All other met2, met3 and met4 lies under OBS.

The model that sign-off and the tests run is that of the kit's combined library. It gives a unit 2 fF/um2 over its capm with each side 0.15 um longer at tt and no perimeter term, and spreads a unit by 0.47% um over the square root of that area. The kit's binned library takes each side 0.025 um shorter at tt, adds 0.19 fF/um of perimeter, and spreads a unit by 2.8% um, six times as much.

## GuardRing

A closed tap ring around an inner box. Tap `p` is a p+ ring in the substrate for NMOS devices, and tap `n` an n+ ring with the n-well that it ties, for PMOS devices. The ring carries licons and mcons at `contact_pitch` (0.36 to 2 um) along each side and a met1 ring on top, `width` wide (0.34 to 2 um). The contacts stop short of the corners, where the tap cannot enclose a licon by the 0.12 um that licon.7 asks for. Around a device the ring keeps 0.4 um from the device's diffusion, which leaves room for both implants, and 0.3 um from its poly, li1 and met1.

| Port | Net |
|---|---|
| `B` (or `net`) | The tap |

## Guard-ring and dummy check

`python3 -m riolay.checks.guards GDS ...` reads each cell with the record beside it and reports, with the cell, the group and the place in um:

- a group that no closed ring of its tap type encloses (a p ring is tap under p+ implant outside n-well, an n ring tap under n+ implant inside n-well),
- a gap in a ring wider than its contact pitch, measured corner to corner where it crosses a corner,
- a matched row without a dummy at either end, which is a gate of the row's length outside its active diffusion, beside the row and within 1 um of it,
- a matched row whose end dummy is on separate diffusion: the dummy counts only when its gate lies on the same merged diffusion as the row's own gates,
- an array without a dummy row above or below it. Every gate of the array's top row must have a gate of the array's length above it that overlaps it in x, lies on diffusion inside the group's box and outside the array, and starts within 7 um of the array's edge, and likewise below the bottom row. A missing or incomplete dummy row is reported once for each side, at the middle of that edge.

A gap of at most the contact pitch passes. The record must list each array as the bounding box of the rows inside it, or the check refuses it. The check exits 0 when every cell is clean, 1 on any finding and 2 when a GDS or record is missing or cannot be read. `make test` runs it on every primitive and block that the project draws, and its cases are in `tests/cases/guards/`.

## Signed-off instances

`riolay/catalogue.py` lists the instances that `signoff/primitives.toml` judges, and `python3 -m riolay.build FOLDER` writes them. Each is checked in DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction and LEF, and the committed views in `views/` must equal those just built. The project's own rows are measured on the extracted netlists by the benches in `benches/`. The catalogue also holds one single `Mos` for each matched cell, with the same kind, size and total fingers and its ring, so that the run gives the area that matching costs.

| Row | Bench | Figure | Limit | Corners |
|---|---|---|---|---|
| `mirror_ratio` | `mirror_ratio.sp` | Output current of the 1:2 mirror over twice its 10 uA input, output at VDD/2, minus one | -2% to 2% | tt, ss at 85 C, ff at -40 C, sf, fs |
| `mirror_ratio_crossing` | `mirror_ratio.sp` | The same | -2% to 2% | each of those corners at -40 C and at 85 C |
| `mirror_ratio_mc` | `mirror_ratio.sp` | The same, with mismatch | -6% to 6% in every sample | 40 samples at tt |
| `pair_offset` | `pair_offset.sp` | Gate B minus gate A of the NMOS pair when feedback balances the drain currents, 20 uA tail | -8 mV to 8 mV in every sample | 40 samples at tt |
| `pair_offset_sigma` | `pair_offset.sp` | Spread of the same figure | at most 2.6 mV | 40 samples at tt |
| `centroid_offset` | `centroid_offset.sp` | The same for the NMOS array `ABBA/BAAB` | -8 mV to 8 mV in every sample | 40 samples at tt |
| `centroid_offset_sigma` | `centroid_offset.sp` | Spread of the same figure | at most 2.6 mV | 40 samples at tt |
| `centroid_ratio_b`, `centroid_ratio_c`, `centroid_ratio_d` | `centroid_ratio.sp` | Current of output B, C or D of the PMOS array over one, two or four times the diode's 20 uA, outputs at VDD/2, minus one | -2% to 2% | tt, ss at 85 C, ff at -40 C, sf, fs |
| `centroid_ratio_b_mc`, `centroid_ratio_c_mc`, `centroid_ratio_d_mc` | `centroid_ratio.sp` | The same, with mismatch | -5.5% to 5.5% for B, -4.5% to 4.5% for C and D, in every sample | 40 samples at tt |
| `ladder_tap` | `poly_ladder.sp` | Largest distance of the taps of the 8-unit ladder from 2/8, 4/8 and 6/8 of VDD, in % of VDD | at most 0.1% | tt, ss at 85 C, ff at -40 C, sf, fs |
| `ladder_tap_mc` | `poly_ladder.sp` | The same, with mismatch | at most 0.93% in every sample | 40 samples at tt |
| `mim_ratio` | `mim_ratio.sp` | The larger of C_B/C_A over 2 and C_C/C_A over 4, minus one, with its sign, where each group's capacitance is its bottom plate's current at 1 MHz with 1 V on its top plate and every other plate held | -0.5% to 0.5% | tt, ss at 85 C, ff at -40 C, sf, fs |
| `mim_ratio_mc` | `mim_ratio.sp` | The same, with mismatch | -0.6% to 0.6% in every sample | 40 samples at tt |

The reason for each limit stands beside its row in `signoff/primitives.toml`. The tests compare each figure at one point with a known case: an ideal mirror of gain 2.042 and 1.958 must read +2.1% and -2.1%, a pair or array whose gate A sits 3 mV below its pin must read -3.0 mV, and ideal array outputs of gain 1.021, 1.958 and 4.02 must read +2.1%, -2.1% and +0.5%. A ladder of ideal equal units must read no tap error and its unit resistance, and one whose bottom or top unit is 1.348% larger must read 0.101% at tap 2 or -0.101% at tap 6. A MIM array of ideal capacitors with one group 0.525% off its ratio and the other up to 0.5% off, each ratio the worse in turn and of either sign, must read the worse error with its sign, and coupling between one group's top plate and another's bottom plate must not count.

The centroid test (`tests/test_centroids.py`) extracts the transistors of each pair, mirror and array in the catalogue from its GDS with KLayout, names each by the labelled net of its drain, and holds the gate-area centroid of every device at the centre of the active gates within 5 nm in x and y. Its cases include patterns that it must reject. In the pair `AABB` of 2 um by 1 um fingers, device A's centroid lies two finger pitches of 1.28 um left of the centre, and the test measures -2.560 um.

## Results

The results below are from `signoff run signoff/primitives.toml` at the five corners of the quantiser's specification, which reads `SIGNOFF PASS`. The skewed corners sf and fs were added with the MIM array, and they widen the mirrors' errors, which the three corners before them held within 0.05%.

| Row | Least | Greatest | Worst at | Limit |
|---|---|---|---|---|
| `mirror_ratio` | -0.44% | 0.55% | fs | -2% to 2% |
| `mirror_ratio_crossing` | -0.72% | 1.03% | fs at 85 C | -2% to 2% |
| `mirror_ratio_mc` | -4.45% | 3.14% | tt, sample 5 | -6% to 6% |
| `pair_offset` | -3.13 mV | 4.80 mV | tt, sample 30 | -8 mV to 8 mV |
| `pair_offset_sigma` | 2.14 mV | 2.14 mV | tt, 40 samples | at most 2.6 mV |
| `centroid_offset` | -3.28 mV | 4.51 mV | tt, sample 8 | -8 mV to 8 mV |
| `centroid_offset_sigma` | 1.99 mV | 1.99 mV | tt, 40 samples | at most 2.6 mV |
| `centroid_ratio_b` | -0.44% | 0.55% | fs | -2% to 2% |
| `centroid_ratio_c` | -0.44% | 0.55% | fs | -2% to 2% |
| `centroid_ratio_d` | -0.44% | 0.55% | fs | -2% to 2% |
| `centroid_ratio_b_mc` | -1.80% | 3.61% | tt, sample 11 | -5.5% to 5.5% |
| `centroid_ratio_c_mc` | -2.30% | 2.66% | tt, sample 40 | -4.5% to 4.5% |
| `centroid_ratio_d_mc` | -1.64% | 2.45% | tt, sample 18 | -4.5% to 4.5% |
| `ladder_tap` | 0.0116% | 0.0116% | ss at 85 C | at most 0.1% |
| `ladder_tap_mc` | 0.086% | 0.590% | tt, sample 4 | at most 0.93% |
| `mim_ratio` | 0.0300% | 0.0407% | ff at -40 C | -0.5% to 0.5% |
| `mim_ratio_mc` | -0.242% | 0.262% | tt, sample 24 | -0.6% to 0.6% |

The mirror's error is mostly channel-length modulation, because the output is held at VDD/2 and the diode's drain sits at one source-gate voltage below VDD. Of the three corners that the primitives were first run at, it is largest at ff and 85 C, where that voltage is least. The skewed corners read more, up to 1.03% at fs and 85 C, which was not traced further. With a length of 1 um, `signoff sim signoff/primitives.toml mirror --corner ff_cold --at temp=85` read 3.7%, so the signed-off mirror has a length of 2 um and the crossing temperatures are a row of their own. The array's three outputs read the same error as each other and as the mirror, since every output unit carries the same current at the same terminal voltages, and only the diode's drain voltage differs from theirs. The array's bench was also run once at -40 C and 85 C on each corner with `signoff sim signoff/primitives.toml centroid_mirror --corner C --at temp=T`, outside the sign-off, on each of the three corners that it had then, and read the mirror's crossing figures, at most 0.71% at ff and 85 C.

The hand estimate of the offset spread is 1.98 mV for the pair and 2.26 mV for the array. The devices have the same gate area and W/L, but the model's size factor is taken from each finger's W and L, 1.179 for the pair's fingers of 2 um by 1 um and 1.348 for the array's of 1 um by 1 um. The pair measured 8% above its estimate and the array 12% below its own, within the scatter of a 40-sample estimate. The mismatch run draws its samples device by device, so the pair's figures moved from 2.30 mV to 2.14 mV when its end dummies joined its diffusion.

The ladder's units are 2.85 um by 4 um. From the kit's sheet resistance of 2000 ohm, its body length less 0.059 um and its width less 0.056 um, and a head of 188.2/(w - 0.056 + 1.41) ohm at each end, a unit is 2911 ohm at tt, and the bench reads 2908 ohm. The taps' systematic error comes from the model's dependence on the body's potential above the substrate. Each unit's body loses 0.053% of its resistance for each volt that it stands above the substrate, so the upper half of the string is lighter and the middle tap sits 0.0115% of VDD high. The bench reads 0.0116%. With the kit's mismatch coefficients of 4.64% um for the body and 6.3% um^1/2 for each head, a unit spreads by 1.33%, and tap k of n by 1.33% times sqrt(k (n - k)/n)/n, which is 0.236% at the middle tap and 0.204% at taps 2 and 6. The 40-sample run measured 0.290%, 0.202% and 0.256%. The row's limit is 3.93 times the middle tap's hand sigma, as for the array's ratios below.

The MIM array's units are 4 um square. The model gives 2 fF/um2 over 4.15 um by 4.15 um, 34.445 fF, and the bench reads that on the SPICE view. Extracted, group A reads 35.94 fF at tt, 41.68 fF at ss at 85 C and 30.76 fF at ff at -40 C, where the model's capacitance per area and side growth follow the corner. The 1.50 fF over the model at tt is the met4 plate over the met3 plate, which Magic counts as wiring since it does not take the capm between them as a shield. Group C's lanes pass its other plates, so C reads 0.035% high at tt and B 0.005% low. By hand a unit spreads by 0.113%, the ratio of B to A by 0.139% and that of C by 0.127%. The 40-sample run measured 0.126% and 0.122%, where extraction's 1.5 fF a unit lowers the hand figures by 4%, and a 300-sample run of `signoff sim signoff/primitives.toml mim --schematic --samples 300` measured 0.119% for a unit and 0.143% and 0.137% for the ratios. The array's bench was also run once at the four crossings of the quantiser's plan (ss and ff at -40 C and 85 C, each with high and with low R and C) with `signoff sim signoff/primitives.toml mim`, outside the sign-off, and read 0.0300% with high C and 0.0407% with low C.

A ratio's mismatch row is bounded by the hand estimate of its spread times the factor within which every value lies with 99% yield, 3.66 for the mirror's 40 values and 3.93 for the array's 120, since the array's three outputs are judged together. A finger of 2 um by 2 um at 5 uA spreads by 1.82% in current, which gives 1.58% for the mirror and 1.29%, 1.11% and 1.02% for outputs B, C and D. The samples measured 1.75%, 1.12%, 1.15% and 0.98%, within the scatter of a 40-sample estimate. The three outputs share the diode, so their errors move together, and their means in this run lie 0.5% to 0.6% above zero.

| Cell | Area (um2) | Wiring capacitance (fF) |
|---|---|---|
| `mos_nfet_01v8_w1_l0p5_f2` | 14.8 | 1.7 |
| `mos_pfet_01v8_w1_l0p5_f2` | 15.6 | 4.6 |
| `mos_nfet_01v8_lvt_w1_l0p5_f2` | 14.8 | 1.7 |
| `mos_pfet_01v8_lvt_w1_l0p5_f2` | 15.6 | 4.6 |
| `pair_nfet_01v8_w2_l1_f4_abba` | 94.7 | 11.8 |
| `mirror_pfet_01v8_lvt_w2_l2_r1x2_bab` | 116.2 | 27.7 |
| `centroid_nfet_01v8_w1_l1_u4x4_abba_baab` | 287.1 | 27.4 |
| `centroid_pfet_01v8_lvt_w2_l2_u2x2x4x8_shared_dcda_bdcd_dcdb_adcd` | 916.0 | 187.5 |
| `mos_nfet_01v8_w2_l1_f8` | 63.0 | 8.8 |
| `mos_pfet_01v8_lvt_w2_l2_f6` | 83.0 | 22.8 |
| `mos_nfet_01v8_w1_l1_f16` | 93.1 | 15.5 |
| `mos_pfet_01v8_lvt_w2_l2_f32` | 394.2 | 111.5 |
| `ladder_xhigh_w2p85_l4_u8_t2_4_6` | 361.0 | 15.5 |
| `mim_m3_s4_cbc_xax_cbc` | 1254.6 | 102.3 |

Area is that of the cell's bounding box, and wiring capacitance the total that extraction gives. Against a single `Mos` of the same fingers and ring, the matched cells cost:

| Cell | Single `Mos` | Area ratio |
|---|---|---|
| `pair_nfet_01v8_w2_l1_f4_abba` | `mos_nfet_01v8_w2_l1_f8` | 1.50 |
| `mirror_pfet_01v8_lvt_w2_l2_r1x2_bab` | `mos_pfet_01v8_lvt_w2_l2_f6` | 1.40 |
| `centroid_nfet_01v8_w1_l1_u4x4_abba_baab` | `mos_nfet_01v8_w1_l1_f16` | 3.08 |
| `centroid_pfet_01v8_lvt_w2_l2_u2x2x4x8_shared_dcda_bdcd_dcdb_adcd` | `mos_pfet_01v8_lvt_w2_l2_f32` | 2.32 |

A row's cost is its end dummies, the bus level of each drain and the level that contacts the dummies' gates. An array adds its two dummy rows at the rows' pitch, which holds every row's bus levels, and the trunks beside the rows. The NMOS array's fingers are 1 um wide, so its bus levels take more of each row's pitch than they do in the PMOS array of 2 um fingers.
