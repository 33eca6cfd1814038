# Comparator blocks

`cmp_block_p` and `cmp_block_n` are the two halves of the quantiser's comparator array. Block P compares the held samples of `VINP` with the ladder taps at 16/32 to 23/32 of VDD and makes transitions 8 to 15. Block N compares the held samples of `VINN` with the taps at 17/32 to 23/32 and makes transitions 7 down to 1, and its outputs are inverted after the block. Both blocks are the same circuit with eight and seven branches.

Each block has two input transistors, one for the held node of channel A and one for channel B. Both conduct in both phases. Steering switches send the drain current of the holding channel into the mirror diode and that of the tracking channel into a dummy diode of the same size, so the held gate sees no terminal move at the hold edge. The diode's gate drives one PMOS mirror output in each branch. Each branch compares that mirrored current with the current of an NMOS reference device whose gate sits at its ladder tap, and its output crosses VDD/2 when the held input equals the tap.

The schematics in `schematics/` are written by `schematics/generate.py` from the sizing table `schematics/cmp_block.toml`, and `make schematics` netlists them with xschem into `build/schematics/`. Every unit is its own instance.

## Ports

| Port | Direction | Function |
|---|---|---|
| `INA`, `INB` | in | Held nodes of channels A and B |
| `SELA`, `SELB` | in | Channel select, high for the holding channel, one at a time |
| `REF1` to `REF8` (`REF7` in block N) | in | Ladder taps, lowest first |
| `OUT1` to `OUT8` (`OUT7` in block N) | out | Branch outputs, high when the selected input is above the tap |
| `VDD`, `VSS` | supply | 1.8 V and ground, also the bodies of the PMOS and NMOS devices |

## Devices

All sizes are in um. The input and reference devices share flavour and length, as do the mirror diode, dummy diode and mirror outputs.

| Device | Model | W | L | Units |
|---|---|---|---|---|
| Input, each channel | `nfet_01v8` | 0.5 | 1.5 | 4 |
| Mirror diode, dummy diode | `pfet_01v8_lvt` | 1.5 | 0.5 | 4 each |
| Mirror output, branch k | `pfet_01v8_lvt` | 1.5 | 0.5 | as below |
| Reference, branch k | `nfet_01v8` | as below | 1.5 | as below |
| Steering switch, n side | `nfet_01v8_lvt` | 4.0 | 0.15 | 1 per path |
| Steering switch, p side | `pfet_01v8_lvt` | 4.0 | 0.35 | 1 per path |

| Branch (block P) | Tap | Mirror units | Reference units | Reference W |
|---|---|---|---|---|
| 1 | 16/32 | 4 | 4 | 0.570 |
| 2 | 17/32 | 3 | 3 | 0.560 |
| 3 | 18/32 | 3 | 3 | 0.550 |
| 4 | 19/32 | 2 | 2 | 0.535 |
| 5 | 20/32 | 2 | 2 | 0.530 |
| 6 | 21/32 | 1 | 1 | 0.520 |
| 7 | 22/32 | 1 | 1 | 0.515 |
| 8 | 23/32 | 1 | 1 | 0.505 |

Block N uses the branches of taps 17/32 to 23/32 with the same sizes. Mirror and reference units are equal in each branch, so, apart from the width trim described under Trip points, a branch trips where one input unit and one reference unit carry the same current. Fewer units at the higher taps keep the branch currents within a factor of two of each other, because the reference overdrive grows with the tap.

Each steering path is a transmission gate. An NMOS switch alone conducts poorly with the diode node near 1.2 V, where its gate at VDD leaves it barely above its threshold with body effect.

## Form and input window

The input transistor's threshold mismatch moves all thresholds of its block together, and the middle code's width moves by twice the sum of the two blocks' offsets. With a single-device threshold spread of s, the middle code's width has a spread of 2·sqrt(2)·s. Keeping six of these spreads within the 0.5 LSB DNL limit (56.25 mV at the differential input) asks for s of at most 3.3 mV. The least gate area is then (A_VT / 3.3 mV) squared.

The input pin sees the tracking channel's hold capacitance of 10 fF, its sampling switch (about 4 fF) and wiring (about 5 fF), which leave 31 fF of the 50 fF input capacitance row for the four input units that one held node drives. At about 5.6 fF/um2 of gate capacitance in saturation, the greatest gate area is about 5 um2.

| Form | A_VT | Least area | Greatest area | Window |
|---|---|---|---|---|
| PMOS, `pfet_01v8_lvt` | 11 mV·um | 11.1 um2 | 5 um2 | empty |
| NMOS, `nfet_01v8` | 3.4 mV·um | 1.1 um2 | 5 um2 | 1.1 to 5 um2 |

The NMOS form is chosen. Its input is four units of 0.5/1.5, 3 um2 in all, with s = 2.0 mV. In the 40-sample run the difference between a branch's channel A and channel B trip points has a spread of 0.085 LSB, set for the most part by the input devices.

## Operating point

The figures in this section come from the `operating` bench (`signoff sim signoff/flash4.toml operating --schematic`) at each locked corner. It holds block P's input at each tap in turn and reads the devices at the trip point.

The input's overdrive at the middle tap (0.9 V) must be at least 200 mV, twice the 92 mV spread of its threshold over the five corners. It is 290 mV at ff and -40 C, the least of the corners, and 338 mV at tt.

| Corner | Overdrive at the middle tap | Diode VSG at the middle tap | Diode VSG at the top tap |
|---|---|---|---|
| tt | 338 mV | 592 mV | 830 mV |
| ss_hot | 377 mV | 575 mV | 796 mV |
| ff_cold | 290 mV | 621 mV | 875 mV |
| sf | 382 mV | 756 mV | 974 mV |
| fs | 295 mV | 423 mV | 688 mV |

At its VDD/2 crossing the top branch stays in saturation at the skewed corners. The table gives the drain-source voltage less the saturation voltage of each of its devices.

| Corner | Reference | Mirror output | Input |
|---|---|---|---|
| sf | 308 mV | 507 mV | 199 mV |
| fs | 365 mV | 445 mV | 472 mV |

The input at sf has the least margin, because the weak PMOS raises the diode's VSG to 974 mV and the input's gate is at 1.29 V.

As a check on these figures, the square law with the same threshold at both taps gives the ratio of the input current per um of width at the top tap to that at the middle tap as ((0.338 + 0.394) / 0.338)^2 = 4.7 at tt. The bench gives 16.8 uA over 0.505 um against 18.0 uA over 2.28 um, a ratio of 4.2, lower by the mobility reduction at the larger overdrive.

## Branch current and power

Branch currents are the reference currents at each branch's trip point, from the `operating` bench. Block power is both blocks together with their output inverters' input load, at 50 MS/s with a 0.98 full-scale sine, from the `block_power` bench in the sign-off run.

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | Block power |
|---|---|---|---|---|---|---|---|---|---|
| tt | 18.0 | 17.8 | 22.4 | 18.1 | 21.8 | 12.8 | 14.8 | 16.8 | 0.454 mW |
| ss_hot | 14.8 | 14.3 | 17.7 | 14.5 | 17.2 | 9.9 | 11.4 | 12.7 | 0.361 mW |
| ff_cold | 21.8 | 22.3 | 28.9 | 23.5 | 28.8 | 17.1 | 20.1 | 23.2 | 0.590 mW |
| sf | 22.5 | 21.5 | 26.5 | 21.1 | 25.0 | 14.5 | 16.7 | 18.7 | 0.527 mW |
| fs | 14.0 | 14.3 | 18.5 | 15.3 | 18.7 | 11.1 | 13.0 | 14.9 | 0.387 mW |

Branch currents are in uA. Power is highest at ff and -40 C, where the 0.6 mW row leaves 10 uW.

## Trip points

The outputs cross VDD/2, while the mirror diode sits at its VSG, 0.59 V at the middle tap at tt. A mirror output then has 0.31 V more source-drain voltage than the diode, and a reference device 0.31 V less drain-source voltage than the input. Through channel-length modulation both make every output trip early, by 0.39 LSB at the middle tap and 0.13 LSB at the top tap at tt. Each branch's reference device is widened to cancel this, from 0.57 um at the middle tap to 0.505 um at the top. The widths were found from trip runs at tt at the nominal width and 10% wider, and then moved so that the sf and fs errors of each branch are centred on zero.

What remains follows the skew between the devices. At fs the diode's VSG falls to 0.42 V at the middle tap and the outputs trip early, and at sf it rises to 0.76 V and they trip late. The error reaches 0.35 LSB at fs and 0.33 LSB at sf, against 0.12 LSB or less at tt, ss_hot and ff_cold.

## Settling

The settling bench steps each channel from a far end of full scale (8 LSB) to each of the 16 code centres, from both ends and on both channels, 32 steps a channel. The slowest output at every corner is transition 8, the middle branch of block P. At tt, ss_hot, ff_cold and fs its slowest step falls from the top of full scale to the centre of code 7, where the input is 28 mV below the tap and the diode has to shed the full-scale current first. At sf its slowest step rises from the bottom of full scale to the centre of code 8.

The slow node is the branch output. At the centre of code 7 the middle branch's input is 28 mV from its tap, so the current that swings the output is the reference's transconductance times 28 mV, about 3 uA of the 18 uA branch current at tt. It has to move the output from near VDD to its final level of about 0.5 V, where the two devices of the branch balance. A transient probe of this step at tt shows the mirror gate within 7 mV of its final level 3 ns after the hold edge, while the output is still 0.45 V from its own and takes 4.4 ns to enter its band. Cutting the mirror and reference units of the five lowest branches from 4, 3, 3, 2, 2 to 2, 2, 2, 1, 1 changed the settling time at fs only from 5.80 ns to 5.61 ns, because the output capacitance falls with the current.

## Limits that the topology sets

Three figures pull against each other:

- Mismatch. The mirror devices dominate the spread of the trip points. A mirror unit of 0.75 um2 has a threshold spread of 11 / sqrt(0.75) = 12.7 mV, and a one-unit branch against the four-unit diode 14.2 mV, against 3.9 mV for its reference unit. The 40-sample run gives trip-point spreads of 0.17 LSB (the middle branch) to 0.40 LSB (one-unit branches), 10 mV to 22 mV at one input. Keeping all 1200 values of the run under 0.25 LSB asks for a spread of about 0.075 LSB, or 20 to 30 times the mirror area.
- Speed. The output slews with the difference current over its capacitance, and both scale with the devices' width, so the ratio is set by the channel lengths and the overdrive. Longer or larger devices for matching slow it further, while settling is already over 4 ns at tt.
- Drain voltage. A longer mirror cuts the channel-length modulation that the skewed corners expose. A mirror of 2.1/0.7 narrowed the sf-to-fs spread of the trip error from 0.66 LSB to 0.52 LSB at the top branch, at twice the gate area. A longer mirror of the same width would raise the diode's VSG instead, and at sf the top branch's input is already within 199 mV of leaving saturation.

Power pins the branch currents. The blocks draw 0.590 mW at ff and -40 C, so faster outputs cannot be bought with current.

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
| 7, full, committed | 0.5/1.5, trimmed references | 1.5/0.5 | 0.354 at fs | 0.959 | 5.795 ns at fs | 0.590 mW at ff_cold |
| 8, as 7 with fewer units | 0.5/1.5, trimmed references | 1.5/0.5 | 0.354 at fs | | 5.612 ns at fs | 0.493 mW at ff_cold |

Sizings 2 to 8 use transmission-gate switches. Sizing 8 has mirror and reference units of 2, 2, 2, 1, 1, 1, 1, 1. It was run at fs, sf and tt for trip_err, at fs and ss_hot for settling (5.339 ns at ss_hot) and at ff_cold for power. In sizing 6 the error of 0.58 LSB at fs left transition 3 on the wrong side at a code centre, which the trimmed references of sizing 7 removed.

## Results

The figures come from `signoff run signoff/flash4.toml` on the committed sizing table, on the schematic.

| Row | Limit | tt | ss_hot | ff_cold | sf | fs | State |
|---|---|---|---|---|---|---|---|
| `trip_err` | 0.1 LSB | 0.056 | 0.117 | 0.087 | 0.325 | 0.354 | missed |
| `trip_mc` | 0.25 LSB | 0.959, worst of 40 samples | | | | | missed |
| `block_settle` | 4 ns | 4.366 | 5.397 | 3.400 | 3.447 | 5.795 | missed |
| `block_power` | 0.6 mW | 0.454 | 0.361 | 0.590 | 0.527 | 0.387 | met |
| `hold_kick` | 1 mV | 0.092 | 0.191 | 0.029 | 0.020 | 0.188 | met |

The three missed rows stand in `signoff/pending` with these figures. None is met by a change to the limits.
