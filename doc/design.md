# Comparator blocks

`cmp_block_p` and `cmp_block_n` are the two halves of the quantiser's comparator array. Block P compares the held samples of `VINP` with the ladder taps at 16/32 to 23/32 of VDD and makes transitions 8 to 15. Block N compares the held samples of `VINN` with the taps at 17/32 to 23/32 and makes transitions 7 down to 1, and its outputs are inverted after the block. Both blocks are the same circuit with eight and seven branches.

Each block has two input transistors, one for the held node of channel A and one for channel B. Both conduct in both phases. Steering switches send the drain current of the holding channel into the mirror diode and that of the tracking channel into a dummy diode of the same size, so the held gate sees no terminal move at the hold edge. The diode's gate drives one PMOS mirror output in each branch. Each branch compares that mirrored current with the current of an NMOS reference device whose gate sits at its ladder tap, and its output crosses VDD/2 when the held input equals the tap.

The schematics in `schematics/` are written by `schematics/generate.py` from the sizing table `schematics/cmp_block.toml`, and `make schematics` netlists them with xschem into `build/schematics/`. Every finger is its own instance. The layouts are drawn from the same table by `blocks/flash4/cmp_block.py` (`make blocks` writes `build/blocks/`), and every row below holds on the extracted netlists.

## Ports

| Port | Direction | Function |
|---|---|---|
| `INA`, `INB` | in | Held nodes of channels A and B |
| `SELA`, `SELB` | in | Channel select, high for the holding channel, one at a time |
| `REF1` to `REF8` (`REF7` in block N) | in | Ladder taps, lowest first |
| `OUT1` to `OUT8` (`OUT7` in block N) | out | Branch outputs, high when the selected input is above the tap |
| `VDD`, `VSS` | supply | 1.8 V and ground, also the bodies of the PMOS and NMOS devices |

## Devices

All sizes are in um. W is the width of one finger. The input and reference devices share flavour and length, as do the mirror diode, dummy diode and mirror outputs.

| Device | Model | W | L | Fingers a unit | Units |
|---|---|---|---|---|---|
| Input, each channel | `nfet_01v8` | 0.5 | 1.55 | 1 | 4 |
| Mirror diode, dummy diode | `pfet_01v8_lvt` | 0.75 | 0.5 | 2 | 4 each |
| Mirror output, branch k | `pfet_01v8_lvt` | 0.75 | 0.5 | 2 | as below |
| Reference, branch k | `nfet_01v8` | as below | 1.55 | 1 | as below |
| Steering switch, n side | `nfet_01v8_lvt` | 2.0 | 0.15 | 2 | 1 per path |
| Steering switch, p side | `pfet_01v8_lvt` | 2.0 | 0.35 | 2 | 1 per path |

| Branch (block P) | Tap | Mirror units | Reference units | Reference W |
|---|---|---|---|---|
| 1 | 16/32 | 4 | 4 | 0.580 |
| 2 | 17/32 | 3 | 3 | 0.565 |
| 3 | 18/32 | 3 | 3 | 0.555 |
| 4 | 19/32 | 2 | 2 | 0.540 |
| 5 | 20/32 | 2 | 2 | 0.530 |
| 6 | 21/32 | 1 | 1 | 0.525 |
| 7 | 22/32 | 1 | 1 | 0.515 |
| 8 | 23/32 | 1 | 1 | 0.510 |

Block N uses the branches of taps 17/32 to 23/32 with the same sizes. Mirror and reference units are equal in each branch, so, apart from the width trim described under Trip points, a branch trips where one input unit and one reference unit carry the same current. Fewer units at the higher taps keep the branch currents within a factor of two of each other, because the reference overdrive grows with the tap.

Each steering path is a transmission gate. An NMOS switch alone conducts poorly with the diode node near 1.2 V, where its gate at VDD leaves it barely above its threshold with body effect.

## Form and input window

The input transistor's threshold mismatch moves all thresholds of its block together, and the middle code's width moves by twice the sum of the two blocks' offsets. With a single-device threshold spread of s, the middle code's width has a spread of 2·sqrt(2)·s. Keeping six of these spreads within the 0.5 LSB DNL limit (56.25 mV at the differential input) asks for s of at most 3.3 mV. The least gate area is then (A_VT / 3.3 mV) squared.

The input pin sees the tracking channel's hold capacitance of 10 fF, its sampling switch (about 4 fF) and wiring (about 5 fF), which leave 31 fF of the 50 fF input capacitance row for the four input units that one held node drives. At about 5.6 fF/um2 of gate capacitance in saturation, the greatest gate area is about 5 um2.

| Form | A_VT | Least area | Greatest area | Window |
|---|---|---|---|---|
| PMOS, `pfet_01v8_lvt` | 11 mV·um | 11.1 um2 | 5 um2 | empty |
| NMOS, `nfet_01v8` | 3.4 mV·um | 1.1 um2 | 5 um2 | 1.1 to 5 um2 |

The NMOS form is chosen. Its input is four units of 0.5/1.55, 3.1 um2 in all, with s = 1.9 mV. In the 40-sample run on the extracted blocks the difference between a branch's channel A and channel B trip points has a spread of 0.066 LSB to 0.095 LSB, set for the most part by the input devices.

## Operating point

The figures in this section come from the `operating` bench (`signoff sim signoff/flash4.toml operating --schematic`) at each locked corner. It holds block P's input at each tap in turn and reads the devices at the trip point.

The input's overdrive at the middle tap (0.9 V) must be at least 200 mV, twice the 92 mV spread of its threshold over the five corners. It is 292 mV at ff and -40 C, the least of the corners, and 340 mV at tt.

| Corner | Overdrive at the middle tap | Diode VSG at the middle tap | Diode VSG at the top tap |
|---|---|---|---|
| tt | 340 mV | 585 mV | 825 mV |
| ss_hot | 379 mV | 578 mV | 800 mV |
| ff_cold | 292 mV | 605 mV | 866 mV |
| sf | 383 mV | 758 mV | 977 mV |
| fs | 297 mV | 407 mV | 678 mV |

At its VDD/2 crossing the top branch stays in saturation at the skewed corners. The table gives the drain-source voltage less the saturation voltage of each of its devices.

| Corner | Reference | Mirror output | Input |
|---|---|---|---|
| sf | 307 mV | 522 mV | 193 mV |
| fs | 363 mV | 449 mV | 473 mV |

The input at sf has the least margin, because the weak PMOS raises the diode's VSG to 977 mV and the input's gate is at 1.29 V.

As a check on these figures, the square law with the same threshold at both taps gives the ratio of the input current per um of width at the top tap to that at the middle tap as ((0.340 + 0.394) / 0.340)^2 = 4.7 at tt. The bench gives 16.4 uA over 0.51 um against 17.9 uA over 2.32 um, a ratio of 4.2, lower by the mobility reduction at the larger overdrive.

## Branch current and power

Branch currents are the reference currents at each branch's trip point, from the `operating` bench on the schematic. Block power is both blocks together with their output inverters' input load, at 50 MS/s with a 0.98 full-scale sine, from the `block_power` bench on the extracted blocks in the sign-off run.

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | Block power |
|---|---|---|---|---|---|---|---|---|---|
| tt | 17.9 | 17.5 | 22.0 | 17.8 | 21.2 | 12.5 | 14.4 | 16.4 | 0.451 mW |
| ss_hot | 14.8 | 14.1 | 17.5 | 14.2 | 16.7 | 9.7 | 11.0 | 12.5 | 0.358 mW |
| ff_cold | 21.5 | 21.9 | 28.4 | 23.1 | 28.1 | 16.8 | 19.6 | 22.7 | 0.587 mW |
| sf | 22.3 | 21.1 | 26.0 | 20.6 | 24.3 | 14.2 | 16.2 | 18.3 | 0.522 mW |
| fs | 13.9 | 14.1 | 18.2 | 15.0 | 18.2 | 10.9 | 12.7 | 14.6 | 0.386 mW |

Branch currents are in uA. Power is highest at ff and -40 C, where the 0.6 mW row leaves 13 uW. The input and reference length of 1.55 um, rather than 1.5 um, buys that margin: at 1.5 um the extracted blocks drew 0.601 mW there, 8 uW more than the schematic, mostly from the mirror's narrower fingers and the output wiring.

## Trip points

The outputs cross VDD/2, while the mirror diode sits at its VSG, 0.59 V at the middle tap at tt. A mirror output then has 0.31 V more source-drain voltage than the diode, and a reference device 0.31 V less drain-source voltage than the input. Through channel-length modulation both make every output trip early, by 0.39 LSB at the middle tap and 0.13 LSB at the top tap at tt. Each branch's reference device is widened to cancel this, from 0.58 um at the middle tap to 0.51 um at the top. The widths were first found on the schematic from trip runs at tt at the nominal width and 10% wider, and moved so that the sf and fs errors of each branch are centred on zero. On the extracted blocks they were centred again from trip runs at sf and fs at the widths then drawn and 0.02 um wider, which gave each branch's error slope (0.13 LSB to 0.27 LSB for 0.02 um, steepest at the top tap).

What remains follows the skew between the devices. At fs the diode's VSG falls to 0.41 V at the middle tap and the outputs trip early, and at sf it rises to 0.76 V and they trip late. On the extracted blocks the error reaches 0.400 LSB at sf and 0.345 LSB at fs, against 0.07 LSB or less at tt, ss_hot and ff_cold. The sf-to-fs spread of the top branch alone is 0.74 LSB, so no width centres it within 0.37 LSB.

## Settling

The settling bench steps each channel from a far end of full scale (8 LSB) to each of the 16 code centres, from both ends and on both channels, 32 steps a channel. The slowest output at every corner is transition 8, the middle branch of block P. On the schematic its slowest step at tt, ss_hot, ff_cold and fs falls from the top of full scale to the centre of code 7, where the input is 28 mV below the tap and the diode has to shed the full-scale current first, and at sf it rises from the bottom of full scale to the centre of code 8. On the extracted blocks the slowest step is the same fall on channel A at every corner.

The slow node is the branch output. At the centre of code 7 the middle branch's input is 28 mV from its tap, so the current that swings the output is the reference's transconductance times 28 mV, about 3 uA of the 18 uA branch current at tt. It has to move the output from near VDD to its final level of about 0.5 V, where the two devices of the branch balance. A transient probe of this step at tt shows the mirror gate within 7 mV of its final level 3 ns after the hold edge, while the output is still 0.45 V from its own and takes 4.4 ns to enter its band. Cutting the mirror and reference units of the five lowest branches from 4, 3, 3, 2, 2 to 2, 2, 2, 1, 1 changed the settling time at fs only from 5.80 ns to 5.61 ns, because the output capacitance falls with the current.

After extraction each output carries 3.9 fF to 6.0 fF of wiring (see Layout), and the middle branch settles in 6.20 ns at tt against 4.30 ns on the schematic of the same sizing (`signoff sim signoff/flash4.toml settle --corner tt --schematic`).

## Layout

Each block is drawn from the library's rows in two guard rings, one above the other. Every net between rows runs on a vertical met2 trunk with a via on each met1 bus of its net, and every port is labelled on its met1 bus. Block P is 38.7 um by 61.9 um and block N 32.5 um by 57.9 um.

The upper ring is an n+ ring in one n-well, around three PMOS rows: the mirror at the top, the dummy diode below it and the p-side steering switches at the bottom. The lower ring is a p+ ring around the n-side steering switches at the top, one row for each branch's reference in branch order below them, and the two input devices at the bottom. The steering switches of each side share one row of eight fingers, in which each channel's drain strip serves both its path to the mirror diode and its path to the dummy diode. The six trunks of the steering nets run in a band 2.5 um wide on the block's axis.

The mirror is one row with the diode's units in the middle and each output's units together, branch 1 to the right of the diode, branch 2 to its left, and so on outwards. Each branch's reference row is centred under its output's units, so its trunk is straight and short, and an output's bus is only as long as its own units. Every matched row, the input devices, the references, the mirror and the dummy diode, ends in a dummy finger on its own diffusion at each end and lies in the ring of its body's tap type, which the guard-ring and dummy check confirms on both blocks. A reference row of an odd count of fingers ends on its output at the right, so that dummy lies between the output and ground, with its gate on ground. The schematics list every dummy with these terminals. A level is left free between each row's gate bus and the drain buses above it, which took the coupling from an output into the mirror gate from 1.25 fF to 0.99 fF in branch 1.

The two input devices are rows of their own, offset 3.5 um to either side of the axis, and no wire crosses either gate. In the first drawing they were one interdigitated pair (`ABBA`) in the middle of the reference rows, and the output trunks crossed it. The held gate then carried 1.4 fF to the other channel's input and about 0.2 fF to the outputs, and `hold_kick` read 10.7 mV at ff_cold, ten times its limit. The kick bench then held the other channel's input still, so the coupling to it did not show, although in the quantiser that input can cross full scale (0.9 V) during a hold and through 1.4 fF would move the held sample by tens of millivolts. The bench now moves the other channel's input across full scale within its 4 ns window, and a test on stand-in blocks whose two input gates couple through 0.1 fF holds it to the hand value of 8.91 mV. The separated devices carry 0.006 fF between their gates. Their matching now rests on two adjacent rows of the same orientation instead of a common centroid, which costs little, since the devices' random mismatch is far larger than any gradient across 7 um.

The wiring capacitance of each output, from the extraction in the sign-off run below, is the total of its coupling to every other net. All the couplings of a block add up to the wiring capacitance that sign-off reports for it, 168.7 fF for block P and 142.7 fF for block N.

| Output | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Block P | 4.5 fF | 4.4 fF | 4.8 fF | 4.3 fF | 4.7 fF | 5.1 fF | 5.3 fF | 6.0 fF |
| Block N | 4.0 fF | 4.4 fF | 3.9 fF | 4.3 fF | 4.6 fF | 4.9 fF | 5.6 fF | |

The mirror gate carries 21.7 fF of wiring in block P and 19.0 fF in block N, of which 11.5 fF in block P is to VDD along the 33 um mirror row. The held gates carry 2.9 fF to 3.0 fF, mostly to ground, which adds to the hold capacitance.

## Crossings

Each bench of the blocks was run once on the extracted layouts at the four crossings that the locked corners leave out, with `signoff sim` on a configuration that adds these corners to `signoff/flash4.toml`. That configuration is not committed, and the crossing runs of the whole quantiser remain to be written.

| Crossing | `trip_err` | `block_settle` | `block_power` | `hold_kick` |
|---|---|---|---|---|
| ss at -40 C, high R and C | 0.393 LSB | 6.26 ns | 0.405 mW | 0.51 mV |
| ff at 85 C, low R and C | 0.472 LSB | 6.16 ns | 0.509 mW | 0.45 mV |
| ss at 85 C, low R and C | 0.042 LSB | | | 0.81 mV |
| ff at -40 C, high R and C | 0.066 LSB | | | 0.42 mV |

Every branch trips at every crossing. The trip error grows at the temperature crossings by the same mechanism as at sf and fs, since the diode's VSG moves against the outputs' fixed VDD/2, and it stays with the missed `trip_err` row in `signoff/pending`. The R and C crossings give the same trip and kick figures as ss_hot and ff_cold to within 0.001 LSB and 0.001 mV, and settling and power were not run there.

## Limits that the topology sets

Three figures pull against each other:

- Mismatch. The mirror devices dominate the spread of the trip points. A mirror unit of 0.75 um2 has a threshold spread of 11 / sqrt(0.75) = 12.7 mV, and a one-unit branch against the four-unit diode 14.2 mV, against 3.9 mV for its reference unit. The 40-sample run of sizing 7 on the schematic gave trip-point spreads of 0.17 LSB (the middle branch) to 0.40 LSB (one-unit branches), 10 mV to 22 mV at one input. Keeping all 1200 values of the run under 0.25 LSB asks for a spread of about 0.075 LSB, or 20 to 30 times the mirror area.
- Speed. The output slews with the difference current over its capacitance, and both scale with the devices' width, so the ratio is set by the channel lengths and the overdrive. Longer or larger devices for matching slow it further, while settling is already over 4 ns at tt.
- Drain voltage. A longer mirror cuts the channel-length modulation that the skewed corners expose. A mirror of 2.1/0.7 narrowed the sf-to-fs spread of the trip error from 0.66 LSB to 0.52 LSB at the top branch, at twice the gate area. A longer mirror of the same width would raise the diode's VSG instead, and at sf the top branch's input is already within 199 mV of leaving saturation.

Power pins the branch currents. The extracted blocks draw 0.587 mW at ff and -40 C, so faster outputs cannot be bought with current.

## Attempts

Each row of the table is one sizing. A run at all five corners and 40 samples is marked full. Other figures come from `signoff sim` runs of single benches at the corners named.

| Sizing | Input W/L | Mirror W/L | trip_err | trip_mc | block_settle | block_power |
|---|---|---|---|---|---|---|
| 1, NMOS switches only | 0.5/2 | 2/1 | 0.297 at sf | | about 10 ns, earlier bench | |
| 2 | 0.5/1 | 1.5/0.5 | 0.56 at sf | 1.03 (10 samples) | 2.78 ns at sf | 0.79 mW at ff_cold |
| 3 | 0.5/1.5 | 2/0.75 | 0.34 at sf | 0.79 (10 samples) | 6.34 ns at sf | 0.566 mW at ff_cold |
| 4 | 0.5/1.3 | 1.5/0.5 | 0.54 at fs | 0.87 (10 samples) | 3.07 ns at sf | 0.645 mW at ff_cold |
| 5, full | 0.5/1.4 | 1.5/0.5 | 0.563 at fs | 1.134 | 5.684 ns at fs | 0.609 mW at ff_cold |
| 6, full | 0.5/1.5 | 1.5/0.5 | 0.583 at fs | 1.178 | wrong code at fs | 0.577 mW at ff_cold |
| 7, full, last on the schematic | 0.5/1.5, trimmed references | 1.5/0.5 | 0.354 at fs | 0.959 | 5.795 ns at fs | 0.590 mW at ff_cold |
| 8, as 7 with fewer units | 0.5/1.5, trimmed references | 1.5/0.5 | 0.354 at fs | | 5.612 ns at fs | 0.493 mW at ff_cold |
| 9, as 7 drawn, pair interdigitated | 0.5/1.5, trimmed references | 0.75/0.5, two fingers | 0.392 at fs | 1.096 | 11.61 ns at fs | 0.602 mW at ff_cold |
| 10, as 9, inputs apart, short buses | 0.5/1.5, trimmed references | 0.75/0.5, two fingers | 0.392 at fs | 1.013 | 8.184 ns at fs | 0.601 mW at ff_cold |
| 11, as 10, free level, longer inputs | 0.5/1.55, trimmed references | 0.75/0.5, two fingers | 0.411 at fs | 1.025 | 8.115 ns at fs | 0.586 mW at ff_cold |
| 12, full, as 11 centred again | 0.5/1.55, references centred on the layout | 0.75/0.5, two fingers | 0.400 at sf | 0.965 | 8.153 ns at fs | 0.587 mW at ff_cold |
| 13, full, committed, as 12 with the end dummies on the rows' diffusion | 0.5/1.55, references centred on the layout | 0.75/0.5, two fingers | 0.400 at sf | 1.197 | 8.195 ns at fs | 0.587 mW at ff_cold |

Sizings 9 to 13 are full runs on the extracted layouts, and sizing 11 is the one before the widths were centred again. Sizing 13 changes only the layout, and its mismatch run draws other samples, since the extracted netlist holds more devices. Its per-output spreads of 0.21 LSB to 0.41 LSB match those of the schematic. In sizing 9 `hold_kick` read 10.7 mV, in sizing 10 1.04 mV, and from sizing 11 on it is met (see Layout). Those figures come from the kick bench before it moved the other channel's input, and the results below from the bench that moves it. Sizings 2 to 8 use transmission-gate switches. Sizing 8 has mirror and reference units of 2, 2, 2, 1, 1, 1, 1, 1. It was run at fs, sf and tt for trip_err, at fs and ss_hot for settling (5.339 ns at ss_hot) and at ff_cold for power. In sizing 6 the error of 0.58 LSB at fs left transition 3 on the wrong side at a code centre, which the trimmed references of sizing 7 removed.

## Results

The figures come from `signoff run signoff/flash4.toml` on the committed sizing table and layouts, on the extracted netlists. The run reads `SIGNOFF OPEN`: the blocks are clean in DRC, LVS, extraction and LEF, and the missed rows are in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | sf | fs | State |
|---|---|---|---|---|---|---|---|
| `trip_err` | 0.1 LSB | 0.028 | 0.042 | 0.066 | 0.400 | 0.345 | missed |
| `trip_mc` | 0.25 LSB | 1.197, worst of 40 samples (sample 7) | | | | | missed |
| `block_settle` | 4 ns | 6.202 | 7.392 | 5.044 | 4.726 | 8.195 | missed |
| `block_power` | 0.6 mW | 0.451 | 0.358 | 0.587 | 0.522 | 0.386 | met |
| `hold_kick` | 1 mV | 0.483 | 0.762 | 0.481 | 0.396 | 0.683 | met |

In the 40-sample run the least of the samples' worst errors is 0.259 LSB, so every sample misses 0.25 LSB. None of the rows is met by a change to the limits.
