# MOS primitives

The MOS primitives draw one row of transistor fingers on shared diffusion, with the fingers vertical and the source and drain strips between them. Each strip carries a column of licons and a li1 strip. A strip's li1 runs past the end of the diffusion, over the poly strap where there is one, to the met1 bus of its net. Drains leave the row upwards and sources downwards, and li1 passes under the met1 buses of other nets, so any number of drain nets can share a row with only li1 and met1.

Each net has a bus level of its own on its side of the row. A bus spans only its own strips and gate contacts, so drains whose units lie apart in the row do not run beside each other, and it is tall enough (0.26 um) to take a via anywhere along it. A block reaches a bus from met2 through a via, or stretches it along its level, where no other net of the row runs.

Gates are joined by a poly strap above or below the row. The strap is contacted at the strips whose li1 leaves on the other side, so every gate contact has a free column, and the gate's met1 bus lies on the strap. A primitive with two gates, such as `MosPair`, contacts one above the row and one below it.

Dummies are one finger of the same size on their own diffusion at each end of the row, at the diffusion spacing. Gate, source and drain of each are tied by li1 to the body ring, so LVS drops them as shorted devices. By default the row is closed by a `GuardRing` of the body's tap type, which is also the body port `B`.

Every primitive is a frozen dataclass. Its constructor checks each parameter against the legal range of the kit's models or of the library, and against the 5 nm grid, and raises a `ValueError` that names the parameter and the range. The ranges are kept in `riolay/sky130.toml`.

| Member | Gives |
|---|---|
| `name` | The cell name, derived from the parameters |
| `ports` | The port names in subcircuit order |
| `layout(target=None)` | A klayout.db cell, in a new layout or in `target` |
| `spice()` | The subcircuit, one instance a finger and each dummy as its own instance |
| `lef()` | The abstract, with each labelled port as a met1 pin and all other li1 and met1 under OBS |
| `write(folder)` | `NAME.gds`, `NAME.spice`, `NAME.lef` and the record `NAME.groups.json` |

Every port is labelled on met1 in the top cell. Layouts are drawn with their lower left corner at the origin.

The record names each ring and the matched rows inside it, with their boxes in um: a ringed group's diffusion, its tap type and contact pitch, and each row with dummies by the box of its active diffusion and its gate length. It is what the guard-ring and dummy check reads.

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

## GuardRing

A closed tap ring around an inner box. Tap `p` is a p+ ring in the substrate for NMOS devices, and tap `n` an n+ ring with the n-well that it ties, for PMOS devices. The ring carries licons and mcons at `contact_pitch` (0.36 to 2 um) along each side and a met1 ring on top, `width` wide (0.34 to 2 um). The contacts stop short of the corners, where the tap cannot enclose a licon by the 0.12 um that licon.7 asks for. Around a device the ring keeps 0.4 um from the device's diffusion, which leaves room for both implants, and 0.3 um from its poly, li1 and met1.

| Port | Net |
|---|---|
| `B` (or `net`) | The tap |

## Guard-ring and dummy check

`python3 -m riolay.checks.guards GDS ...` reads each cell with the record beside it and reports, with the cell, the group and the place in um:

- a group that no closed ring of its tap type encloses (a p ring is tap under p+ implant outside n-well, an n ring tap under n+ implant inside n-well),
- a gap in a ring wider than its contact pitch, measured corner to corner where it crosses a corner,
- a matched row without a dummy at either end, which is a gate of the row's length outside its active diffusion, beside the row and within 1 um of it.

A gap of at most the contact pitch passes. The check exits 0 when every cell is clean, 1 on any finding and 2 when a GDS or record is missing or cannot be read. `make test` runs it on every primitive and block that the project draws, and its cases are in `tests/cases/guards/`.

## Signed-off instances

`riolay/catalogue.py` lists the instances that `signoff/primitives.toml` judges, and `python3 -m riolay.build FOLDER` writes them. Each is checked in DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction and LEF, and the committed views in `views/` must equal those just built. The project's own rows are measured on the extracted netlists by the benches in `benches/`.

| Row | Bench | Figure | Limit | Corners |
|---|---|---|---|---|
| `mirror_ratio` | `mirror_ratio.sp` | Output current of the 1:2 mirror over twice its 10 uA input, output at VDD/2, minus one | -2% to 2% | tt, ss at 85 C, ff at -40 C |
| `mirror_ratio_crossing` | `mirror_ratio.sp` | The same | -2% to 2% | each of those corners at -40 C and at 85 C |
| `pair_offset` | `pair_offset.sp` | Gate B minus gate A of the NMOS pair when feedback balances the drain currents, 20 uA tail | -8 mV to 8 mV in every sample | 40 samples at tt |
| `pair_offset_sigma` | `pair_offset.sp` | Spread of the same figure | at most 2.6 mV | 40 samples at tt |

The reason for each limit stands beside its row in `signoff/primitives.toml`. The tests compare each figure at one point with a known case: an ideal mirror of gain 2.042 and 1.958 must read +2.1% and -2.1%, and a pair whose gate A sits 3 mV below its pin must read -3.0 mV.

## Results

The results below are from `signoff run signoff/primitives.toml`, which reads `SIGNOFF PASS`.

| Row | Least | Greatest | Worst at | Limit |
|---|---|---|---|---|
| `mirror_ratio` | -0.05% | 0.05% | ss at 85 C | -2% to 2% |
| `mirror_ratio_crossing` | -0.54% | 0.71% | ff at 85 C | -2% to 2% |
| `pair_offset` | -5.01 mV | 4.65 mV | tt, sample 11 | -8 mV to 8 mV |
| `pair_offset_sigma` | 2.30 mV | 2.30 mV | tt, 40 samples | at most 2.6 mV |

The mirror's error is mostly channel-length modulation, because the output is held at VDD/2 and the diode's drain sits at one source-gate voltage below VDD. It is largest at ff and 85 C, where that voltage is least. With a length of 1 um, `signoff sim signoff/primitives.toml mirror --corner ff_cold --at temp=85` read 3.7%, so the signed-off mirror has a length of 2 um and the crossing temperatures are a row of their own. The measured offset spread is 16% above the hand estimate, within the scatter of a 40-sample estimate.

| Cell | Area (um2) | Wiring capacitance (fF) |
|---|---|---|
| `mos_nfet_01v8_w1_l0p5_f2` | 14.8 | 1.7 |
| `mos_pfet_01v8_w1_l0p5_f2` | 15.6 | 4.6 |
| `mos_nfet_01v8_lvt_w1_l0p5_f2` | 14.8 | 1.7 |
| `mos_pfet_01v8_lvt_w1_l0p5_f2` | 15.6 | 4.6 |
| `pair_nfet_01v8_w2_l1_f4_abba` | 94.5 | 11.4 |
| `mirror_pfet_01v8_lvt_w2_l2_r1x2_bab` | 112.7 | 26.2 |

Area is that of the cell's bounding box, and wiring capacitance the total that extraction gives.
