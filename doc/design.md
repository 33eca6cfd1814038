# Comparator blocks

`cmp_block_p` and `cmp_block_n` are the two halves of the quantiser's comparator array. Block P compares the held samples of `VINP` with the ladder taps at 16/32 to 23/32 of VDD and makes transitions 8 to 15. Block N compares the held samples of `VINN` with the taps at 17/32 to 23/32 and makes transitions 7 down to 1, and its outputs are inverted after the block. Both blocks are the same circuit with eight and seven branches.

`VINP` and `VINN` must be balanced about a common mode of VDD/2. A common-mode error e at the held nodes moves block P's transitions by -2e and block N's by +2e at the differential input, so it changes the middle code's width by 4e, and the DNL row holds only while e stays within about 7 mV. The trimmed trip points take up to 0.25 LSB of the middle code under mismatch, twice the worst `trip_mc` figure under Results, and e may take a quarter of the 0.25 LSB that they leave, 28 mV at the differential input.

Each block has two input transistors, one for the held node of channel A and one for channel B. Both conduct in both phases. Steering switches send the drain current of the holding channel into the mirror diode and that of the tracking channel into a dummy diode of the same size, so the held gate sees no terminal move at the hold edge. The diode's gate drives one PMOS mirror output in each branch. Each branch compares that mirrored current with the current of its NMOS reference, whose fixed part has its gate at the branch's ladder tap, and its output crosses VDD/2 when the held input equals the tap. Beside the fixed part, each branch has a binary trim of seven bits, which calibration sets once so that the branch trips at its tap on both channels.

The schematics in `schematics/` are written by `schematics/generate.py` from the sizing table `schematics/cmp_block.toml`, and `make schematics` netlists them with xschem into `build/schematics/`. Every finger is its own instance. The layouts are drawn from the same table by `blocks/flash4/cmp_block.py` (`make blocks` writes `build/blocks/`), and every row below holds on the extracted netlists.

## Ports

| Port | Direction | Function |
|---|---|---|
| `INA`, `INB` | in | Held nodes of channels A and B |
| `SELA`, `SELB` | in | Channel select, high for the holding channel, one at a time |
| `REF1` to `REF8` (`REF7` in block N) | in | Ladder taps, lowest first |
| `TR1_0` to `TR8_6` (`TR7_6` in block N) | in | Trim bits, `TRk_j` bit j of branch k, high to add the bit's current |
| `OUT1` to `OUT8` (`OUT7` in block N) | out | Branch outputs, high when the selected input is above the tap |
| `VDD`, `VSS` | supply | 1.8 V and ground, also the bodies of the PMOS and NMOS devices |

The trim bits are static. They change only while calibration holds the quantiser's outputs unused, so they put no kick on the outputs or the taps.

## Devices

All sizes are in um. W is the width of one finger.

| Device | Model | W | L | Fingers a unit | Units |
|---|---|---|---|---|---|
| Input, each channel | `nfet_01v8` | 0.5 | 1.55 | 1 | 4 |
| Mirror diode, dummy diode | `pfet_01v8_lvt` | 0.75 | 0.35 | 2 | 4 each |
| Mirror output, branch k | `pfet_01v8_lvt` | 0.75 | 0.35 | 2 | as below |
| Fixed reference, branch k | `nfet_01v8` | 0.42 | as below | 1 | as below |
| Trim finger, branch k | `nfet_01v8` | 0.42 | 1, 1.045 or 4 times the unit's length below | 1 | 19 a branch, in three rows |
| Trim switch, bit j | `nfet_01v8` | 0.42 for bits 0 to 4, 0.84 for bit 5, 1.68 for bit 6 | 0.15 | 1 | 1 a bit |
| Output clamp, branch k | `nfet_01v8` | 1.0 | 0.15 | 1 | 1 |
| Steering switch, n side | `nfet_01v8_lvt` | 2.0 | 0.15 | 2 | 1 per path |
| Steering switch, p side | `pfet_01v8_lvt` | 2.0 | 0.35 | 2 | 1 per path |

| Branch (block P) | Tap | Mirror units | Fixed reference units | Fixed reference L | Trim unit L |
|---|---|---|---|---|---|
| 1 | 16/32 | 2 | 2 | 3.905 | 3.4 |
| 2 | 17/32 | 2 | 2 | 3.05 | 3.0 |
| 3 | 18/32 | 2 | 2 | 2.6 | 2.7 |
| 4 | 19/32 | 2 | 2 | 2.56 | 2.3 |
| 5 | 20/32 | 2 | 2 | 2.47 | 2.0 |
| 6 | 21/32 | 1 | 1 | 2.42 | 3.7 |
| 7 | 22/32 | 1 | 1 | 2.415 | 3.3 |
| 8 | 23/32 | 1 | 1 | 2.29 | 3.1 |

Block N uses the branches of taps 17/32 to 23/32 with the same sizes. Every trim finger of both blocks has its gate on tap 17/32, which is `REF2` in block P and `REF1` in block N, so a branch's sizes give the same trim in both blocks. The fixed part's length sets the branch's trip point at tt with the trim at its middle code.

Each steering path is a transmission gate. An NMOS switch alone conducts poorly with the diode node near 1.2 V, where its gate at VDD leaves it barely above its threshold with body effect.

## Form and input window

The input transistor's threshold mismatch moves all thresholds of its block together, and the middle code's width moves by twice the sum of the two blocks' offsets. With a single-device threshold spread of s, the middle code's width has a spread of 2·sqrt(2)·s. Keeping six of these spreads within the 0.5 LSB DNL limit (56.25 mV at the differential input) asks for s of at most 3.3 mV. The least gate area is then (A_VT / 3.3 mV) squared.

The input pin sees the tracking channel's hold capacitance of 10 fF, its sampling switch (about 4 fF) and wiring (about 5 fF), which leave 31 fF of the 50 fF input capacitance row for the four input units that one held node drives. At about 5.6 fF/um2 of gate capacitance in saturation, the greatest gate area is about 5 um2.

| Form | A_VT | Least area | Greatest area | Window |
|---|---|---|---|---|
| PMOS, `pfet_01v8_lvt` | 11 mV·um | 11.1 um2 | 5 um2 | empty |
| NMOS, `nfet_01v8` | 5.4 mV·um | 2.7 um2 | 5 um2 | 2.7 to 5 um2 |

The NMOS figure is the model's 3.356 mV·um times its size factor of 1.611 for a finger of 0.5 um by 1.55 um (see Budgets). The NMOS form is chosen. Its input is four units of 0.5/1.55, 3.1 um2 in all, with s = 3.1 mV at the middle tap and 3.3 mV at the top tap. The difference between a branch's channel A and channel B trip points comes from the inputs alone, and the hand figure of its spread, sqrt(2) times s, is 0.078 LSB to 0.083 LSB. In the 40-sample run on the extracted blocks it is 0.066 LSB to 0.095 LSB.

## Trim

### Kind

Each branch's trim is a binary current DAC in parallel with its fixed reference. Bit j adds 2^(j-4) units of current, each unit a finger of 0.42 um by the branch's trim length with its gate on tap 17/32 and its source switched to ground by an `nfet_01v8` switch whose gate is `TRk_j`. Bit 4 is one unit, bits 5 and 6 are two and four units in parallel, and bits 0 to 3 are series stacks as long as 16, 8, 4 and 2 units. The stacks of bits 0 and 1 are made of fingers four units long, since the kit's models stop at 20 um. The sizing table gives the three rows as drawn:

| Row | Bits | Strips and stacks, left to right | Finger length |
|---|---|---|---|
| 1 | 0, 1 | S0, four fingers, OUT, two fingers, S1 | 4 units |
| 2 | 2, 3 | S2, four fingers, OUT, two fingers, S3 | 1 unit |
| 3 | 4, 5, 6 | S4, OUT, S5, OUT, S6, OUT, S6, OUT, one finger each | 1.045 units |

The upper fingers of a stack stand above ground and lose current to the body effect, so the first sweep of every code read the carry into bit 4 about 1.6 steps wide. Drawing the parallel units 4.5% longer brings them down to the stacks, and the carries then read as wide as their neighbours.

A step of 0.1 LSB at the top tap is 1.4% of its reference current, which a least-width finger at the reference's own tap gives only at a length of about 90 um. At tap 17/32 a unit finger carries about a quarter of the current per square that it would at tap 23/32, so every trim finger sits there. Tap 17 is the lowest tap that both blocks take, which lets the two blocks share the branch sizes. No trim device sits on a held node: the input capacitance row leaves no room for one.

The switch of each bit is as wide as its share of current asks, so that each bit loses the same fraction of its current in its switch and the DAC stays linear. The switches are held on or off, so they add capacitance to the trim and no kick.

### Range and step

Calibration finds the code of every branch, and the trim must cover the branch's untrimmed error: the systematic error at each corner and 4.5 of the branch's spreads under mismatch. The table takes the untrimmed errors at the middle code, 64, on the schematic (the `untrimmed` bench, the trip bench without its search), and the spreads from 40-sample runs at tt in both of the kit's model sets: the sign-off's combined continuous models and the binned library's `tt_mm` section, run by ngspice with `ngbehavior=hsa` and seeds 1 to 40. The range is the distance of the trip point at codes 0 and 127 from that at code 64, from the sweep of every code at tt.

| Branch | Tap | Systematic, most positive | Systematic, most negative | Spread, sign-off set | Spread, binned set | Needed above, sign-off / binned | Needed below, sign-off / binned | Range above / below |
|---|---|---|---|---|---|---|---|---|
| P1 | 16/32 | +0.40 (sf) | -0.44 (fs) | 0.313 | 0.499 | 1.85 / 2.69 | 1.81 / 2.65 | +2.50 / -3.49 |
| P2 | 17/32 | +0.51 | -0.56 | 0.343 | 0.694 | 2.10 / 3.69 | 2.05 / 3.64 | |
| P3 | 18/32 | +0.62 | -0.65 | 0.364 | 0.551 | 2.28 / 3.13 | 2.26 / 3.10 | |
| P4 | 19/32 | +0.69 | -0.75 | 0.411 | 0.689 | 2.60 / 3.85 | 2.55 / 3.79 | |
| P5 | 20/32 | +0.82 | -0.80 | 0.331 | 0.780 | 2.29 / 4.31 | 2.31 / 4.33 | |
| P6 | 21/32 | +0.86 | -0.85 | 0.389 | 1.001 | 2.60 / 5.35 | 2.61 / 5.37 | |
| P7 | 22/32 | +0.91 | -0.95 | 0.489 | 1.236 | 3.15 / 6.52 | 3.11 / 6.47 | |
| P8 | 23/32 | +0.99 (sf) | -1.00 (fs) | 0.415 | 1.033 | 2.87 / 5.65 | 2.86 / 5.64 | +3.72 / -4.46 |
| N1 | 17/32 | +0.51 | -0.56 | 0.266 | 0.552 | 1.76 / 3.04 | 1.71 / 2.99 | +2.61 / -3.44 |
| N7 | 23/32 | +0.99 | -1.00 | 0.471 | 0.947 | 3.12 / 5.27 | 3.11 / 5.26 | +3.72 / -4.46 |

All figures are in LSB of channel A's trip point. The most positive systematic error is at sf and the most negative at fs for every branch. A branch that trips early (a negative error) needs the range above the middle code, and one that trips late the range below. The range is swept on the branches at the middle and top taps of each block, and the other branches are sized to the same step at tt.

In the sign-off's model set the need of each of the four swept branches lies inside its range, with at least 0.6 LSB to spare above and 1.6 LSB below. In the binned set the spreads are 1.5 to 2.6 times larger, mostly from the lvt mirror, and the needs above exceed the range: 2.69 LSB against 2.50 LSB at the middle tap and 5.65 LSB against 3.72 LSB at the top tap. A range that covers the binned set at the top tap would need a step about 1.5 times coarser, which the residual cannot carry (see Residual and channels), or an eighth bit and a fixed part that goes negative at the middle tap, so the shortfall stays open in `signoff/pending` with these figures. The runs are `untrimmed` in `signoff/characterise.toml` at the five corners and in 40 samples on the schematic, and 40 runs of the same deck under the binned library's `tt_mm` section with seeds 1 to 40. In 3 of those 40 runs a branch's trip point lay beyond the bench's sweep, more than 1.9 LSB from its tap, so the binned spreads are those of the other 37 runs and understate the binned set.

The step is set by the unit finger's current. The hand figure takes one sixteenth of a lone unit's current at tt (2.10 uA for 0.42 um by 3.4 um at tap 17/32 and a drain at VDD/2, 2.30 uA at 3.1 um) over the branch's reference current at its trip point with the middle code (`operating` bench on the schematic at tt: 10.55 uA at tap 16/32, 17.71 uA at tap 23/32), times the input's I/gm (179 mV and 410 mV) over 56.25 mV. The sweep of every code of the same branches (`trim_sweep` in `signoff/characterise.toml`, schematic, tt) gives:

| Branch | Hand step at the middle code | Swept step from 63 to 64 | Swept step, largest | Swept step, least | Swept step, mean |
|---|---|---|---|---|---|
| P1, tap 16/32 | 0.040 LSB | 0.049 LSB | 0.082 LSB (code 1) | 0.026 LSB (code 123) | 0.047 LSB |
| P8, tap 23/32 | 0.059 LSB | 0.071 LSB | 0.086 LSB (code 1) | 0.041 LSB (code 123) | 0.064 LSB |

The hand figure reads 17% to 19% under the sweep, as the untrimmed trip points' hand figures did, since it leaves out the output conductances that the branch's gain holds. The step falls as the code rises, since a branch's trip point moves with the square root of its reference current, and it stays under 0.09 LSB at every code at tt. The search at tt finds code 64 on every swept branch, the largest code whose trip point lies below the tap in the sweep, and the code nearest the tap is 65. `tests/test_trim_sweep.py` holds that comparison.

### Residual and channels

The search is a successive approximation from bit 6 down. Each decision reads the branch's output at a DC operating point with the held input at the branch's tap, keeps the bit if the output is high, and clears it if not, so the code found is the largest whose trip point lies below the tap. Its residual is one-sided, between zero and one step below the tap, so the step rather than half of it sets the residual, and `trip_err` holds it.

The two input devices of a block differ by 0.08 LSB to 0.10 LSB (one sigma, in the 40-sample run of the untrimmed schematic), and the branch trims are shared by both channels. Each branch's code is therefore the mean of the codes found on channel A and on channel B, rounded up, and each channel keeps half of the difference, 0.04 LSB to 0.05 LSB (one sigma). The DNL budget below carries it.

The search starts only after the taps have settled, at least 1.5 us after VDD reaches 1.8 V. After the supply rises, each tap's decoupling charges through the string, and the taps' slowest recovery has a time constant of 252 ns at ss_hot (see Tap selector, Hand figures). A tap that starts at 0 V comes within a tenth of an LSB of its level, 5.6 mV at the tap, after ln(1.29 V / 5.6 mV) = 5.4 of those time constants, 1.37 us. A search that starts sooner decides its first bits against taps below their levels and keeps the codes it finds.

The trim's own fingers add spread. Bit 6 is four units of 0.42 um by 3.5 um, 5.9 um2 of gate at an overdrive of about 0.4 V, so its current spreads by about 1.1% in the sign-off set, 0.7 steps of its 64. The carry into bit 6 then reads up to about 2.5 steps wide in one sample of a hundred, and the residual of a code just below it up to that. The other carries spread less.

### Faults

The planted fault `cmp_nmos_double_width` doubles the fixed reference of block P's first branch. The search cancels it within its range, so `trip_err` no longer sees it, and the branch's code moves instead. The fault is named against `trim_centre`.

| Corner | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|
| Branch 1 of block P, clean | 64 | 66 | 60 | 56 | 76 |
| Branch 1 of block P, faulted | 42 | 41 | 41 | 34 | 52 |
| Its distance from the middle code, faulted | 22 | 23 | 23 | 30 | 12 |

The codes are those of both channels, which agree. The faulted branch's code lies 30 steps from the middle at sf, past the 24 of `trim_centre`, and the sign-off catches the fault there. The margin is thin at the other corners, since the fixed part of that branch is only about a fifth of its reference current, so doubling it moves the code by 22 steps at tt.

## Mirror, clamp and settling

The mirror is drawn at the kit's least length for `pfet_01v8_lvt`, 0.35 um, which cuts the mirror gate's time constant with the square of its length (design 16 of the untrimmed designs settled in 4.08 ns at tt). Its spread no longer sets the linearity, since the trim takes it out, and its channel-length modulation, which tripped design 16 0.61 LSB early at fs, is trimmed out at each corner. The branches at taps 19/32 and 20/32 have two mirror and reference units, so that no branch below tap 21/32 runs on one unit's current.

The short mirror's channel-length modulation holds each output at a code centre within about 0.2 V of VDD/2, 0.69 V at tap 19/32 at tt, where the shaping inverter's threshold moves with the skew, and at sf and fs the shaped outputs of the extracted blocks on the drawn ladder end on the wrong side (`block_settle_shaped` reads 20 ns there). A mirror of 0.5 um was drawn and run as well. On the schematic with the drawn ladder it read 6.52 ns for the shaped outputs at sf against 20 ns, but on the extracted blocks `ladder_settle` read 18.70 ns at tt, 15.14 ns at ff_cold, 16.46 ns at sf and 20 ns at ss_hot and fs, against 10.30, 7.74, 8.95, 13.47 and 12.27 ns for the 0.35 um mirror, in a sign-off run of each, stopped after its `ladder_settle` runs. The 0.35 um mirror is committed.

The trim costs settling. Each branch's trim fingers hold 31 um2 to 58 um2 of gate, and while an output sits near ground at a far end of full scale, the fingers with their switches closed are in triode and store their channel charge. When the next sample puts the input at a code centre, the output rises only as fast as the small difference between the mirror's current and the reference's current can remove that charge. On the schematic at tt with the 0.35 um mirror and no clamp, the slowest output took 17.5 ns to come within its band, rising from about 0.03 V.

A clamp from VDD on each output, with its gate on tap 18/32, holds a low output at about 0.2 V, which keeps most of the trim's channel charge out of the swing. At VDD/2, where the branch trips, its gate-source voltage is 0.11 V and it carries nothing that the search or the trip point can see. It draws supply current while an output is low, since it then feeds the reference. These forms were run on the schematic with the settling bench at tt and the power bench at ff and -40 C:

| Form | `block_settle` at tt | `block_settle_shaped` at tt | `block_power` at ff_cold |
|---|---|---|---|
| Mirror 0.35 um, no clamp | 17.48 ns | 11.84 ns | 0.592 mW |
| Mirror 0.35 um, clamp on tap 16/32 | 10.91 ns | 9.86 ns | 0.734 mW |
| Mirror 0.35 um, clamp on tap 18/32, committed | 6.64 ns | 6.67 ns | 0.778 mW |
| Mirror 0.5 um, clamp on tap 18/32 | 8.66 ns | 8.65 ns | 0.723 mW |

Without the clamp the slowest outputs settle in most of a period, so the committed form keeps the clamp and misses `block_power`. A cascode on the trim, with its gate on tap 23/32, was also run on the schematic without a clamp and read 18.83 ns at tt, since the cascode leaves the trim's drains free to follow the output once it falls below the cascode's source. Both settling rows and `block_power` stay in `signoff/pending`. The levers left are a trim whose fingers carry less charge for their current, such as a current divider of equal devices, or a lower trim tap, which would need a port of the ladder.

## Layout

Block P is 124.0 um by 211.9 um and block N 124.0 um by 189.1 um. The lower part of each block is the untrimmed layout described under The untrimmed design: the n+ ring of the PMOS group with the mirror, the dummy diode and the p-side steering switches, and below it the p+ ring of the n-side steering switches, the fixed references and the two input devices. The fixed reference rows are drawn at each branch's own length.

Above the PMOS group each branch has a p+ ring of its own, branch 1 lowest. It holds the branch's three trim rows, each a matched row with an end dummy of its own finger length at each end, its five rows of source switches (two switches of one width a row), and its output clamp. The strips inside a series stack carry no contact. Each branch's output trunk runs on up from the mirror into its trim ring, and the clamp's source strip lies under it. The switch nodes `T<k>_<j>` run on short met2 trunks inside the ring. The trim tap and the clamp's tap reach the rings on met2 trunks that start at the gate bus of the reference row on that tap (rows 2 and 3 in block P, rows 1 and 2 in block N), above the input rows, so no wire crosses a held gate. A VDD trunk from the mirror's source bus feeds the clamps' drains, and a met1 line down the left side ties the trim rings to the NMOS ring. The `TRk_j` ports are labelled on their gate buses.

Both blocks are clean in DRC (Magic's full style, with the latch-up rules), LVS, extraction and LEF, and the guard-ring and dummy check finds every matched row of both blocks, trim rows included, with its dummies and ring.

## Results

The figures come from `signoff run signoff/flash4.toml` on the committed sizing table and layouts, on the extracted netlists, run in the working tree before commit with six workers (6392 CPU seconds, 19.7 minutes). The run reads every branch's codes at each corner and in each of the 40 samples, and measures with them.

| Row | Limit | tt | ss_hot | ff_cold | sf | fs | State |
|---|---|---|---|---|---|---|---|
| `trip_err` | 0.1 LSB | 0.046 | 0.061 | 0.049 | 0.052 | 0.046 | met |
| `trip_mc` | 0.25 LSB | 0.127, worst of 40 samples (sample 16); the least of the samples' worst is 0.044 | | | | | met |
| `trim_margin` | at least 1 step | 62 | 60 | 60 | 51 | 43 | met |
| `trim_margin_mc` | at least 1 step | 34, least of 40 samples (sample 33) | | | | | met |
| `trim_centre` | at most 24 steps | 1 | 3 | 4 | 13 | 20 | met |
| `trip_drift` | 0.1 LSB | 0.330 | | | | | missed |
| `block_settle` | 4 ns | 10.46 | 13.55 | 7.97 | 9.12 | 12.19 | missed |
| `block_settle_shaped` | 4 ns | 12.69 | 19.80 | 9.75 | 20.00 | 20.00 | missed |
| `ladder_settle` | 4 ns | 10.30 | 13.47 | 7.74 | 8.95 | 12.27 | missed |
| `block_power` | 0.6 mW | 0.585 | 0.452 | 0.791 | 0.694 | 0.486 | missed |
| `hold_kick` | 1 mV | 0.497 | 0.452 | 0.522 | 0.390 | 0.471 | met |

The codes found at the corners run from 51 at sf to 84 at fs, both channels alike, and in the 40 samples every code stays at least 34 steps from either end of its range. The trim takes the untrimmed blocks' 0.400 LSB at sf and 1.197 LSB under mismatch to 0.061 LSB and 0.127 LSB.

After a search at 27 C, a change to -40 C moves the trip points of the middle taps up and those of the top taps down, and 85 C the reverse. The largest move is 0.330 LSB, which takes the whole of `trip_err`'s share and more, so a calibration holds only near its own temperature, and the datasheet must ask for a new calibration after a change of temperature. The trim fingers' gates sit on tap 17/32 while each fixed reference sits on its own tap, and the two overdrives move apart with temperature. Gates on the branch's own tap would track but need fingers four times longer at the top tap.

The settling and power rows are missed for the reasons under Mirror, clamp and settling. The bench `settle`, on the ideal ladder stand-in, stays in the configuration, since `ladder_settle` is not met.

Each transient bench now takes the largest maximum step that moves its figures by less than 1%. One run at tt (or ff_cold for power) on the extracted blocks at each step:

| Bench | Figure | At the finer step | At the step taken |
|---|---|---|---|
| `settle` | `settle_ns`, `shaped_settle_ns` | 10.459, 12.622 ns at 200 ps | 10.460, 12.687 ns at 500 ps |
| `ladder_settle` | the same | 10.297, 12.502 ns at 200 ps | 10.297, 12.565 ns at 500 ps |
| `block_power` | `power_mw` | 0.79113 mW at 50 ps | 0.79113 mW at 500 ps |
| `kick` | `kick_mv` | 0.4956 mV at 10 ps | 0.4966 mV at 50 ps |

At 1 ns the shaped settling time moved by 2.6%, so the settling decks stop at 500 ps.

## Crossings

The trip and settling benches were run once on the extracted trimmed blocks at the four crossings that the locked corners leave out, with `signoff sim signoff/characterise.toml trip` and `settle` at each crossing (one thread each, 500 ps steps for settling). The configuration holds the crossings as corners of its own.

| Crossing | `trip_err` | `trim_margin` | `trim_centre` | `block_settle` | `block_settle_shaped` |
|---|---|---|---|---|---|
| ss at -40 C, high R and C | 0.041 LSB | 52 steps | 12 steps | 11.51 ns | 12.66 ns |
| ff at 85 C, low R and C | 0.066 LSB | 51 steps | 12 steps | 9.94 ns | 12.89 ns |
| ss at 85 C, low R and C | 0.061 LSB | 60 steps | 3 steps | 13.55 ns | 19.80 ns |
| ff at -40 C, high R and C | 0.049 LSB | 60 steps | 4 steps | 7.97 ns | 9.75 ns |

The search finds every branch at every crossing, and the trip points meet `trip_err` there, where the untrimmed blocks read 0.472 LSB at ff and 85 C. Settling misses at every crossing, as at the locked corners, and at ss and 85 C with low R and C the slowest shaped output settles 19.8 ns after its hold edge, 0.2 ns before the period ends, on the edge of a wrong code. The settling misses stay with `block_settle` and `block_settle_shaped` in `signoff/pending`.

## The untrimmed design

The blocks of sizing 13, committed before the trim, had no trim, a mirror of 0.75 um by 0.5 um and branch units of 4, 3, 3, 2, 2, 1, 1 and 1. Their budgets, attempts and results are kept here, since they set the trim's range and show why sizes alone could not meet the trip-point rows. Every figure in this part is of that design.

### Budgets

#### Trip points

The locked DNL and INL rows allow 0.5 LSB in each of 40 samples. Of that, a trip point may take 0.1 LSB of systematic error (`trip_err`) and, with mismatch, 0.25 LSB in every sample (`trip_mc`). A 40-sample run of 15 outputs gives 600 values, and all of them stay within 0.25 LSB with 99% yield when each lies outside the limit with a probability of at most 0.01/600, which is 4.31 of its own spreads. Each output's spread must therefore be at most 0.058 LSB, 3.27 mV at one input, or 0.051 LSB where the 0.03 LSB of systematic error at tt is taken off first. Every output is held to this on its own, since the spread grows from the middle tap to the top tap.

A device group moves a trip point as follows, at one input:

- The input's threshold moves every trip point of its block and channel one for one.
- A reference's threshold moves its own branch one for one, since the reference and the input share flavour and length and stand at the same gate voltage at the trip point.
- A relative error in the mirror's ratio, from an output unit or from the diode, moves the trip point by that error times the input's I/gm, 179 mV at the middle tap and 410 mV at the top tap at tt.

The sign-off's Monte Carlo runs the kit's combined continuous models with `MC_MM_SWITCH` set, in which only the threshold varies, through `delvto`, as 3.356 mV um over the square root of the finger's area for `nfet_01v8`, times a size factor of the finger's W and L (1.611 at 0.5 um by 1.55 um), and as 10.89 mV um for `pfet_01v8_lvt`, with no size factor. The oxide and mobility terms are commented out in those models, and there are no per-bin slopes. The binned library's `tt_mm` section varies the oxide thickness, the threshold and the subthreshold offset of each bin, with slopes that change from bin to bin. The hand figures below take each finger's current spread from a perturbation of its own threshold at its bias, as the mirror rows of the primitives do, and sum the fingers of each group. That method reads within 8% of 150-sample runs for every case, and within the scatter of the primitives' 40-sample rows.

| Finger | Bias | Sign-off set | Binned set |
|---|---|---|---|
| `nfet_01v8` 0.5/1.55 | gate at 0.9 V | 6.24 mV | 4.95 mV |
| `nfet_01v8` 0.5/1.55 | gate at 1.294 V | 6.64 mV | 5.56 mV |
| `pfet_01v8_lvt` 0.75/0.5, current | 2.1 uA | 10.5% | 16.7% |
| `pfet_01v8_lvt` 0.75/0.5, current | 8.3 uA | 5.2% | 10.7% |

In the binned set the lvt PMOS spreads 1.6 to 2.0 times more, mostly through its oxide term, and the NMOS 0.8 times as much. A unit of four 0.75/0.5 fingers against a diode of eight at 65 uA spreads by 4.2% in the sign-off set and 8.2% in the binned set. The binned figure rises to 12.0% when ngspice runs without `ngbehavior=hsa`, because L = 0.5 um then falls into the card of the next shorter bin, whose oxide slope is 41% larger. Both the kit's set-up and sign-off set that mode.

For the committed sizing, each output's share is:

| Tap | Input I/gm | Input | Reference | Mirror output | Diode | Total | Total | 40-sample run |
|---|---|---|---|---|---|---|---|---|
| 16/32 | 179 mV | 3.1 mV | 2.7 mV | 6.5 mV | 6.5 mV | 10.0 mV | 0.18 LSB | 0.22 LSB |
| 19/32 | 278 mV | 3.2 mV | 4.2 mV | 10.0 mV | 7.1 mV | 13.3 mV | 0.24 LSB | 0.26 LSB |
| 21/32 | 344 mV | 3.3 mV | 6.2 mV | 14.7 mV | 7.4 mV | 17.9 mV | 0.32 LSB | 0.34 LSB |
| 23/32 | 410 mV | 3.3 mV | 6.5 mV | 15.3 mV | 7.6 mV | 18.6 mV | 0.33 LSB | 0.41 LSB |

The last column is the spread of channel A's trip point of block P's branch at that tap in the 40-sample run under Results. The hand figures lie 6% to 20% under it. The binned set would give a mirror share 1.6 to 2.0 times larger, so the design keeps no margin against it. It misses the sign-off set's budget already.

The input and the diode are common to a block. The input moves all transitions of its block and channel together, and the diode moves them by an amount that grows with the tap, so both set the block's offset and gain. Between the blocks they widen or narrow the middle code, and within a block they bend the INL, but they do not move neighbouring transitions apart. The reference and the mirror output belong to one branch and move only its transition, so they set the DNL of the two codes beside it. In the 40-sample run the channel-to-channel spread of a trip point, which only the inputs give, is 0.066 LSB to 0.095 LSB.

The input alone takes the budget. Four fingers of 0.5/1.55 spread by 3.1 mV to 3.3 mV, against 3.27 mV for every group together. At the greatest gate area that the input capacitance row allows, 5 um2, they would spread by 2.6 mV, which leaves 2.0 mV for the reference and the mirror at the top tap. A reference of 22 fingers and a mirror of about 150 times its area, 1.4 mV each, would meet that. The mirror's gate then carries about 100 times its present capacitance.

The mirror gate's time constant is its gate area times the oxide capacitance, over the diode's transconductance. The committed mirror has 21 units of 0.75 um2, 15.75 um2 in all, which at 8.3 fF/um2 and with its 21.7 fF of wiring is 153 fF. At the slowest step, the fall to the centre of code 7, the diode settles at about 15 uA with an I/gm of 136 mV, 110 uS, so the time constant is 1.4 ns. The area that the spread asks would make it over 100 ns against a 4 ns row. For one device flavour the product of speed and squared accuracy over power is fixed (Kinget, Device mismatch and tradeoffs in the design of analog circuits). With the branch currents pinned by the power row, each halving of a spread costs four times the settling time, so sizes alone cannot reach `trip_mc` and `block_settle` together. The PMOS form does not help: its mirror would be `nfet_01v8`, but its input of `pfet_01v8_lvt` would spread by 4.9 mV at 5 um2.

#### Systematic error at the skewed corners

At the trip point the output sits at VDD/2, but the branch would balance with no error at the input's drain voltage X, where the mirror output's source-drain voltage equals the diode's and the reference's drain voltage equals the input's. The error at one input is then (VDD/2 - X) over the branch's gain A at the crossing. X moves with the diode's source-gate voltage, which is low at fs and high at sf, so the reference widths can centre the error between sf and fs but not remove the spread. The table takes X from a DC operating point with the input at each tap and A from the slope of the trip sweep at its crossing, both on the schematic of the committed sizing.

| Tap | X at sf | X at fs | A at sf | A at fs | Hand sf-to-fs spread | Schematic | Extracted |
|---|---|---|---|---|---|---|---|
| 16/32 | 1.020 V | 1.374 V | 11.1 | 15.1 | 0.37 LSB | 0.51 LSB | 0.51 LSB |
| 19/32 | 0.916 V | 1.217 V | 8.9 | 11.5 | 0.46 LSB | 0.58 LSB | 0.58 LSB |
| 21/32 | 0.851 V | 1.111 V | 7.6 | 9.7 | 0.50 LSB | 0.65 LSB | 0.65 LSB |
| 23/32 | 0.789 V | 1.012 V | 6.2 | 8.1 | 0.56 LSB | 0.75 LSB | 0.74 LSB |

The hand figure reads 21% to 28% under the simulation, since it leaves out how the mirror's and the reference's conductances change between the two corners. Centred, the error is half the spread, 0.25 LSB to 0.37 LSB on the extracted blocks, against 0.1 LSB. The spread falls with the gain, and the gain is mostly the mirror's. The PMOS mirror's channel-length modulation at L = 0.5 um is 0.24 to 0.53 per volt over the corners, against 0.06 to 0.10 per volt for the NMOS devices at L = 1.55 um. A mirror of L = 1.0 um at the same W/L halved the spread on the schematic (0.51 to 0.24 LSB at the middle tap), but it has four times the gate area and settled in 16 ns at fs. Cascodes on the NMOS side take out only the NMOS share, and a cascode on the mirror needs a bias that follows the diode across corners, which the taps cannot give, or a self-biased stack that doubles the mirror's gate area.

#### Settling

The slowest step falls from the top of full scale to the centre of code 7, where the middle branch's input is 28.1 mV below its tap. The output must come down from VDD to within 0.18 V of its final level of about 0.5 V, and the current that pulls it is the reference's transconductance times 28.1 mV. With the output held at VDD/2 that current is 2.44 uA at tt and 1.13 uA at fs, where the early trip eats half of it. The middle branch's output carries 6.3 fF on the schematic (both devices and the first inverter's gate) and 4.5 fF of wiring after extraction, 10.8 fF in all. The output then needs 10.8 fF times 1.1 V over 2.44 uA, 5.0 ns, at tt, and 10.8 fF times 0.93 V over 1.13 uA, 8.9 ns, at fs, where the final level is higher. The extracted blocks settle in 6.6 ns and 8.7 ns, which hold the mirror gate's 1.4 ns as well.

For 3 ns of slewing, leaving 1 ns for the mirror gate, the middle branch would need 4.0 uA of difference current, which is 26 uA of branch current at tt. The same scaling of every branch raises block power at ff and -40 C from 0.587 mW to about 0.84 mW, against the 0.6 mW row, so the branch currents that the power row leaves cannot settle the outputs in 4 ns. A shorter mirror speeds the gate (its time constant goes with the square of its length), and design 16 settles in 4.1 ns at tt, but it trips 0.61 LSB early at fs, where an output then ends on the wrong side, and it draws 0.646 mW at ff and -40 C.

### Operating point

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

### Branch current and power

Branch currents are the reference currents at each branch's trip point, from the `operating` bench on the schematic. Block power is both blocks together with their output inverters' input load, at 50 MS/s with a 0.98 full-scale sine, from the `block_power` bench on the extracted blocks in the sign-off run.

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | Block power |
|---|---|---|---|---|---|---|---|---|---|
| tt | 17.9 | 17.5 | 22.0 | 17.8 | 21.2 | 12.5 | 14.4 | 16.4 | 0.451 mW |
| ss_hot | 14.8 | 14.1 | 17.5 | 14.2 | 16.7 | 9.7 | 11.0 | 12.5 | 0.358 mW |
| ff_cold | 21.5 | 21.9 | 28.4 | 23.1 | 28.1 | 16.8 | 19.6 | 22.7 | 0.587 mW |
| sf | 22.3 | 21.1 | 26.0 | 20.6 | 24.3 | 14.2 | 16.2 | 18.3 | 0.522 mW |
| fs | 13.9 | 14.1 | 18.2 | 15.0 | 18.2 | 10.9 | 12.7 | 14.6 | 0.386 mW |

Branch currents are in uA. Power is highest at ff and -40 C, where the 0.6 mW row leaves 13 uW. The input and reference length of 1.55 um, rather than 1.5 um, buys that margin: at 1.5 um the extracted blocks drew 0.601 mW there, 8 uW more than the schematic, mostly from the mirror's narrower fingers and the output wiring.

### Trip points

The outputs cross VDD/2, while the mirror diode sits at its VSG, 0.59 V at the middle tap at tt. A mirror output then has 0.31 V more source-drain voltage than the diode, and a reference device 0.31 V less drain-source voltage than the input. Through channel-length modulation both make every output trip early, by 0.39 LSB at the middle tap and 0.13 LSB at the top tap at tt. Each branch's reference device is widened to cancel this, from 0.58 um at the middle tap to 0.51 um at the top. The widths were first found on the schematic from trip runs at tt at the nominal width and 10% wider, and moved so that the sf and fs errors of each branch are centred on zero. On the extracted blocks they were centred again from trip runs at sf and fs at the widths then drawn and 0.02 um wider, which gave each branch's error slope (0.13 LSB to 0.27 LSB for 0.02 um, steepest at the top tap).

What remains follows the skew between the devices. At fs the diode's VSG falls to 0.41 V at the middle tap and the outputs trip early, and at sf it rises to 0.76 V and they trip late. On the extracted blocks the error reaches 0.400 LSB at sf and 0.345 LSB at fs, against 0.07 LSB or less at tt, ss_hot and ff_cold. The sf-to-fs spread of the top branch alone is 0.74 LSB, so no width centres it within 0.37 LSB. Budgets gives the mechanism and a hand figure of the spread at each tap.

The trip bench also reads where the first shaping inverter's output crosses VDD/2, as figures without a row. The inverter's own threshold moves with the same skew: it is lower at sf, where the branch trips late, and higher at fs, where it trips early. On the extracted blocks the inverter transitions lie within 0.055 LSB of their levels at sf and 0.163 LSB at fs, against 0.400 LSB and 0.345 LSB at the branch outputs, and within 0.070 LSB, 0.098 LSB and 0.116 LSB at tt, ss_hot and ff_cold. The rows judge the branch outputs at VDD/2, so this gain does not count towards them.

### Settling

The settling bench steps each channel from a far end of full scale (8 LSB) to each of the 16 code centres, from both ends and on both channels, 32 steps a channel. Each output drives the quantiser's two shaping inverters (0.42/0.15 and 0.84/0.15 um), and the second drives 6.73 fF, the largest input of the encoder's full adder in the kit's tt Liberty, and 7.8 fF of route. The references hang on a string of 32 ideal 675 ohm units from VSS to VDD, the least resistance that the ladder's 0.15 mW allows, so the outputs kick the taps as they will on the ladder. `block_settle` reads the branch outputs and `block_settle_shaped` the second inverters' outputs. The slowest output at every corner is transition 8, the middle branch of block P. On the schematic its slowest step at tt, ss_hot, ff_cold and fs falls from the top of full scale to the centre of code 7, where the input is 28 mV below the tap and the diode has to shed the full-scale current first, and at sf it rises from the bottom of full scale to the centre of code 8. On the extracted blocks the slowest step is the same fall on channel A at every corner.

The slow node is the branch output. At the centre of code 7 the middle branch's input is 28 mV from its tap, so the current that swings the output is the reference's transconductance times 28 mV, about 3 uA of the 18 uA branch current at tt. It has to move the output from near VDD to its final level of about 0.5 V, where the two devices of the branch balance. A transient probe of this step at tt shows the mirror gate within 7 mV of its final level 3 ns after the hold edge, while the output is still 0.45 V from its own and takes 4.4 ns to enter its band. Cutting the mirror and reference units of the five lowest branches from 4, 3, 3, 2, 2 to 2, 2, 2, 1, 1 changed the settling time at fs only from 5.80 ns to 5.61 ns, because the output capacitance falls with the current.

After extraction each output carries 3.9 fF to 6.0 fF of wiring (see Layout), and the middle branch settles in 6.60 ns at tt against 4.44 ns on the schematic of the same sizing (`signoff sim signoff/flash4.toml settle --corner tt --schematic`). The shaped outputs settle 0.3 ns to 1.0 ns sooner, 5.58 ns at tt and 7.65 ns at fs, because the first inverter switches before the branch output enters its band. The ladder's kick costs about 0.15 ns at tt: with ideal references the schematic read 4.29 ns and 3.92 ns.

### Layout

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

### Crossings

Each bench of the blocks was run once on the extracted layouts at the four crossings that the locked corners leave out, with `signoff sim` on a configuration that adds these corners to `signoff/flash4.toml`. That configuration is not committed, and the crossing runs of the whole quantiser remain to be written.

| Crossing | `trip_err` | `block_settle` | `block_power` | `hold_kick` |
|---|---|---|---|---|
| ss at -40 C, high R and C | 0.393 LSB | 6.26 ns | 0.405 mW | 0.51 mV |
| ff at 85 C, low R and C | 0.472 LSB | 6.16 ns | 0.509 mW | 0.45 mV |
| ss at 85 C, low R and C | 0.042 LSB | | | 0.81 mV |
| ff at -40 C, high R and C | 0.066 LSB | | | 0.42 mV |

Every branch trips at every crossing. The trip error grows at the temperature crossings by the same mechanism as at sf and fs, since the diode's VSG moves against the outputs' fixed VDD/2, and it stays with the missed `trip_err` row in `signoff/pending`. The R and C crossings give the same trip and kick figures as ss_hot and ff_cold to within 0.001 LSB and 0.001 mV, and settling and power were not run there.

### Attempts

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

#### Designs from the budget

Sizings 1 to 13 are trims of one circuit. Three further designs answer the budget in three ways, each drawn, extracted and run whole through `signoff run signoff/flash4.toml` in a working copy of the project, with the settling bench of this document. The drawings of designs 14 to 16 are not kept, and the committed sizing stays 13. In each, the reference widths were centred between sf and fs on the schematic, and reference rows that a wider ring or an added band left more than 15 um from a tap were moved outwards, as the kit's LU.2 rule asks.

| Design | Change | Block P area | Block N area |
|---|---|---|---|
| 13 | Committed, run again with the present benches | 2394 um2 | 1880 um2 |
| 14 | Matching by size: a diode of 8 units and mirror outputs of 8, 6, 6, 4, 4, 2, 2 and 2 units, so that every branch has two units at least and the mirror's share falls by sqrt(2) at the same branch currents. The mirror row has 84 fingers, so that copy's library allowed 96. | 4343 um2 | 3339 um2 |
| 15 | Circuit: every input and reference finger under a `nfet_01v8_lvt` cascode of 1.0/0.15 whose gate is on the block's top tap, so that the input's and the reference's drains sit at one level at the trip point, with no new port and no bias circuit. The branches' cascodes share one band below the n-type switches. | 2634 um2 | 2082 um2 |
| 16 | Speed by size: the mirror at the kit's least length for `pfet_01v8_lvt`, 0.75/0.35, which cuts the mirror gate's time constant with the square of the length. | 2041 um2 | 1614 um2 |

| Row | Limit | Design | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| `trip_err` | 0.1 LSB | 13 | 0.028 | 0.042 | 0.066 | 0.400 | 0.345 |
| | | 14 | 0.032 | 0.106 | 0.156 | 0.383 | 0.439 |
| | | 15 | 0.086 | 0.065 | 0.099 | 0.446 | 0.417 |
| | | 16 | 0.065 | 0.127 | 0.190 | 0.601 | 0.614 |
| `trip_mc` | 0.25 LSB | 13 | 1.197 (least 0.259) | | | | |
| | | 14 | 1.016 (least 0.342) | | | | |
| | | 15 | 1.101 (least 0.273) | | | | |
| | | 16 | 1.441 (least 0.475) | | | | |
| `block_settle` | 4 ns | 13 | 6.602 | 7.711 | 5.591 | 5.039 | 8.689 |
| | | 14 | 8.037 | 9.449 | 6.718 | 6.243 | 10.397 |
| | | 15 | 7.752 | 9.032 | 6.683 | 5.973 | 10.427 |
| | | 16 | 4.079 | 4.715 | 3.443 | 3.048 | 20.000 |
| `block_settle_shaped` | 4 ns | 13 | 5.576 | 6.844 | 4.780 | 4.735 | 7.645 |
| | | 14 | 7.225 | 8.877 | 6.360 | 6.051 | 10.227 |
| | | 15 | 6.137 | 7.984 | 5.280 | 5.529 | 8.088 |
| | | 16 | 4.152 | 6.172 | 4.020 | 4.139 | 6.813 |
| `block_power` | 0.6 mW | 13 | 0.451 | 0.358 | 0.587 | 0.522 | 0.386 |
| | | 14 | 0.472 | 0.375 | 0.614 | 0.545 | 0.406 |
| | | 15 | 0.419 | 0.327 | 0.556 | 0.494 | 0.352 |
| | | 16 | 0.498 | 0.398 | 0.646 | 0.573 | 0.435 |
| `hold_kick` | 1 mV | 13 | 0.483 | 0.762 | 0.481 | 0.396 | 0.683 |
| | | 14 | 1.007 | 1.481 | 0.593 | 0.421 | 1.132 |
| | | 15 | 0.170 | 0.185 | 0.155 | 0.151 | 0.182 |
| | | 16 | 0.453 | 0.409 | 0.502 | 0.373 | 0.425 |

`trip_mc` is the worst of 40 samples at tt, with the least of the samples' worst errors beside it. A settling time of 20 ns is an output left on the wrong side of VDD/2 at the end of its hold.

Design 14 cuts the spread only where the mirror dominates: its per-output spreads are 0.17 LSB to 0.37 LSB against 0.21 LSB to 0.41 LSB. Its larger mirror settles a fifth to a quarter more slowly at every corner, and it misses `block_power` and `hold_kick`, which design 13 meets. Design 15 takes the NMOS share out of the skew, and its cascodes shield the held gate and the taps, so that `hold_kick` falls to 0.19 mV and power to 0.556 mW. Its trip error at sf and fs stays, since the mirror's share is the larger, and its outputs settle more slowly than design 13's. Design 16 settles in 4.1 ns at tt, but its mirror's channel-length modulation trips it 0.61 LSB early at fs, which leaves transitions on the wrong side at code centres, and it draws 0.646 mW at ff and -40 C.

Three circuits were run on the schematic only, at tt, sf and fs, and are not drawn. A mirror of 1.5/1.0 narrowed the sf-to-fs spread to 0.24 LSB at the middle tap and 0.41 LSB at the top tap, and settled in 16.0 ns at fs. A self-biased stack of each mirror unit over a 3.0/0.35 device with the same gate narrowed it to 0.27 LSB and 0.46 LSB, and settled in 18.0 ns. NMOS cascodes biased at a ninth tap, 26/32 of VDD, gave 0.45 LSB and 0.69 LSB, against 0.51 LSB and 0.75 LSB for design 13.

No design meets `trip_err`, `trip_mc`, `block_settle` or `block_settle_shaped`, and Budgets gives the reason for each: the input alone spends the trip-point spread, the mirror's channel-length modulation against the diode's corner shift sets the skew error, and the power row pins the current that slews the outputs. The best figures reached stand in `signoff/pending`.

### Results

The figures come from `signoff run signoff/flash4.toml` on the committed sizing table and layouts, on the extracted netlists. The run reads `SIGNOFF OPEN`: the blocks are clean in DRC, LVS, extraction and LEF, and the missed rows are in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | sf | fs | State |
|---|---|---|---|---|---|---|---|
| `trip_err` | 0.1 LSB | 0.028 | 0.042 | 0.066 | 0.400 | 0.345 | missed |
| `trip_mc` | 0.25 LSB | 1.197, worst of 40 samples (sample 7) | | | | | missed |
| `block_settle` | 4 ns | 6.602 | 7.711 | 5.591 | 5.039 | 8.689 | missed |
| `block_settle_shaped` | 4 ns | 5.576 | 6.844 | 4.780 | 4.735 | 7.645 | missed |
| `block_power` | 0.6 mW | 0.451 | 0.358 | 0.587 | 0.522 | 0.386 | met |
| `hold_kick` | 1 mV | 0.483 | 0.762 | 0.481 | 0.396 | 0.683 | met |

In the 40-sample run the least of the samples' worst errors is 0.259 LSB, so every sample misses 0.25 LSB. None of the rows is met by a change to the limits.

# Reference ladder

`ladder` is a string of 32 equal `sky130_fd_pr__res_xhigh_po` units from VSS to VDD, drawn with the library's `PolyLadder`, and two `sky130_fd_pr__cap_mim_m3_1` units of decoupling on each tap. Tap k is the node k units above VSS, at k/32 of VDD, and the eight taps of the NMOS form, 16/32 to 23/32, are brought out. Block P takes all eight and block N the seven from 17/32. The schematic is written by `schematics/generate.py` from the sizing table `schematics/ladder.toml`, one instance a unit and a capacitor, and the layout is drawn from the same table by `blocks/flash4/ladder.py`.

| Port | Function |
|---|---|
| `TAP16` to `TAP23` | Taps at 16/32 to 23/32 of VDD |
| `VDD` | Top of the string |
| `VSS` | Bottom of the string, the ring and the units' body |

## Unit

Each unit is 5.73 um wide, the kit's widest, with a body 5 um long between its contact heads. At a given resistance the widest unit has the most area, and the taps' mismatch sets the length.

The sign-off runs the kit's continuous resistor model. A unit of width w and body length l has a body of 2000 ohm a square over a length of l - 0.059 um and a width of w - 0.056 um, and a head of 188.2/(w - 0.056 + 1.41) ohm at each end. The sheet resistance is 1700 ohm at low R and 2300 ohm at high R, and each head 0.875 and 1.125 times its typical value. Mismatch varies the body by 4.64% um over the square root of its drawn area and each head by 6.3% um^1/2 over the square root of its width.

A unit's relative spread s moves tap k of n units by VDD times s times sqrt(k (n - k)/n)/n, most at the middle tap. With an LSB of VDD/16 at the differential input and a tap error counting twice there, the middle tap's spread is 0.088 s times VDD, or 2.83 s in LSB. `tap_mc` allows 0.1 LSB over the 8 taps of each of 40 samples, 320 values, which stay within the limit with 99% yield at 4.17 of their spreads, so the middle tap may spread by 0.024 LSB and a unit by 0.85%. At w = 5.73 um a unit spreads by 1.23% at l = 2.2 um, the shortest that keeps the power row, 0.94% at 4 um and 0.84% at 5 um, so the body is 5 um long.

## Hand figures

| Figure | Hand | Simulated | Run |
|---|---|---|---|
| Unit resistance at tt | 1795 ohm | 1797 ohm | `ladder` bench at tt, from the power |
| Ladder current at tt | 31.3 uA | 31.3 uA | the same |
| Power at low R (ff_cold) | 0.0663 mW | 0.0663 mW | `ladder` bench at ff_cold |
| Power at high R (ss_hot) | 0.0491 mW | 0.0491 mW | `ladder` bench at ss_hot |
| Middle tap's systematic error | 0.0037 LSB | 0.0044 LSB | `ladder` bench at tt |
| Middle tap's spread | 0.024 LSB | 0.025 LSB | 40-sample run at tt |
| Tap error with unit 16 shorted | 0.516 LSB | 0.512 LSB | the fault's run at tt |

The unit is 1742 ohm of body and 2 times 26.6 ohm of heads at tt, and 57.4 kohm for the string draws 31.3 uA from 1.8 V. At low R the sheet is 15% lower, so the string is 48.9 kohm and draws 0.0663 mW, 44% of the 0.15 mW row.

The systematic tap error comes from the model's dependence on the body's potential above the substrate. A body loses a = 0.053% of its resistance for each volt that it stands above the substrate, so the upper units are lighter and tap k sits high by VDD (k/n) (1 - k/n) a VDD b/2, where b is the body's 97% share of a unit. At the middle tap that is 0.21 mV, or 0.0037 LSB. The metal between the units adds the rest, since the extraction includes the wires' resistance.

With unit 16 shorted, tap k sits at (k - 1)/31 of VDD, so tap 16 is 16/31 of an LSB, 0.516 LSB, below its level. The bow lifts it by 0.004 LSB.

The models give the resistor no temperature dependence in ngspice. The body's resistance is a behavioural expression, which does not take the temperature coefficient of its model card (about -2.3e-3 per kelvin at low R), and a unit read the same at -40 C, 27 C and 85 C within 0.25% in a separate ngspice run of the sign-off's model files. With that coefficient the string would be about 14% lighter at 85 C, and the power at low R and 85 C about 0.077 mW. Tap ratios do not depend on it, since every unit is at the same temperature.

The `ladder` bench was run once outside the sign-off at the four crossings of the plan (ss at -40 C with high R and C, ff at 85 C with low R and C, ss at 85 C with low R and C, ff at -40 C with high R and C). It read 0.0043 LSB to 0.0045 LSB of tap error and 0.0491 mW to 0.0664 mW, the same as the locked corners of the same R.

## Layout

The 34 units, with one dummy at each end, stand side by side 0.48 um apart and are joined at alternate ends by met1 plates over their heads. A p+ guard ring 0.62 um from the poly closes the string, and the dummies' heads are joined to it. The low end's plate runs down to the ring, and the cell's `VSS` is labelled on that strap, since the string's current leaves there and a label on the ring would put tens of ohms of the ring's met1 under every tap. Each tap and `VDD` is labelled on its own plate.

The taps' capacitors lie outside the ring, those of the even taps, whose plates are on the units' lower heads, below the string and those of the odd taps above it, so that no wire crosses the string. Each side holds a row of four arrays, one for each of its taps in tap order, centred on the string. Each array is the library's `MimArray` of two 23 um units side by side without dummies. A tap climbs from its plate on met2 across the ring to a via stack just outside it, and runs on met4, on a track of its own, to the top lane of its array. The arrays' bottom buses are joined on met3 along the outer edge of the row and come back to the ring on met2 at both ends of the row. A capacitor carries no DC current, so its return through the ring does not move the taps, and `VSS` stays labelled on the low end's strap.

The cell is 212.8 um by 68.7 um (14,612 um2), of which the capacitors take 8464 um2 of capm, against 212.8 um by 11.3 um (2409 um2) for the bare string. It is extracted with its wire resistance.

The ladder is clean in DRC, LVS, extraction and LEF. LVS compares the capacitors' area but not the resistor bodies, so `make test` runs `python3 -m riolay.checks.resistors` on the schematic's netlist and the extraction, and the 34 units agree in model, width and length. The check reads past the capacitors, which are none of the kit's poly resistors.

## Tap decoupling

Each tap carries two `sky130_fd_pr__cap_mim_m3_1` units of 23 um by 23 um in parallel, with the top plate on the tap and the bottom plate on VSS. In the sign-off's combined model a unit of side s is 2.0 fF/um2 times (s + 0.15 um) squared at typical C, so each tap has 2.14 pF at typical C, 1.89 pF at low C and 2.41 pF at high C. The sizing table gives the side and the number of units, and the library draws sides from 2 um to 30 um, the kit's range.

### Kick

When a branch output swings between the clamp's 0.2 V and about 1.75 V, the gates on the taps give up or take back charge. Three kinds of gate sit on the taps:

- each fixed reference on its own tap, through its gate-drain overlap of 0.245 fF/um and the change of its channel charge between triode and saturation, with 8.32 fF/um2 of gate oxide
- the trim fingers of every branch of both blocks on tap 17/32, whose bit 6, switched on at the middle code, acts as a reference and whose fingers on open bits lose about 0.2 V of inversion as the output rises
- the output clamps of every branch on tap 18/32, which turn off as their outputs rise

The largest charge comes with a step from a far end of full scale to a code centre near the middle, where seven or eight branches of one block switch one way. The table compares the hand figure of that charge with the charge drawn over one hold from ideal sources holding the taps, in a one-off run of `ladder_settle` at fs.

| Tap | Gates | Hand | Simulated |
|---|---|---|---|
| 16/32 | Reference of branch P1 | 1.5 fC | 1.4 fC |
| 17/32 | Trim of branches P2 to P8 | 76 fC | 68 fC |
| 18/32 | Seven clamps and a reference | 6 fC | 12 fC |
| 19/32 to 23/32 | One reference each | 1.3 fC to 2.3 fC | 1.0 fC at most |

The hand figure at tap 17/32 leaves out the series stacks of bits 0 to 3, which hold another 435 fC of channel charge but, as the simulated charge shows, give up little of it within a hold. At tap 18/32 it counts only the source side of each clamp's channel and reads half the simulated charge. At taps 19/32 to 23/32 the branches of the two blocks on the same tap mostly switch in opposite directions, and their charges cancel.

### Sizing

Neighbouring taps are one unit apart, 1.8 kohm at tt, and the middle taps are about 14 kohm from the supplies. Over a hold the charge that one tap takes spreads across all eight, while the string drains it only over hundreds of nanoseconds, so the kick at the end of a hold is about Q/8C. A kick e on the taps moves each transition by 2e at the differential input, e/56.25 mV in LSB, and the middle code, whose transitions take taps of both blocks, by 4e.

Holding tap 17/32's 76 fC to 0.05 LSB at one input (2.8 mV) would take 3.4 pF a tap, 27 pF and about 13,500 um2 of capacitor in all, and two rows of units on each side of the string. The ladder is sized to hold it to 0.1 LSB (5.6 mV), which takes 1.7 pF a tap. Two units of 23 um give 2.14 pF, the most that one row of units of a round size fits within the string's width, and a hand kick of 4.4 mV (0.08 LSB) at the end of a hold.

The sizes were run once outside the sign-off, with `ladder_settle` at fs and the taps saved. The ideal capacitors were added to the extraction of the bare ladder, and the last row is the extraction of the drawn cell.

| Decoupling on each tap | Largest kick | At a code centre, 5 ns after the hold edge | At the end of any hold | `ladder_settle` |
|---|---|---|---|---|
| None | 25.7 mV | 7.9 mV | 14.3 mV | 12.266 ns |
| 1 pF, ideal | 13.6 mV | 4.0 mV | 7.1 mV | 12.338 ns |
| 2 pF, ideal | 10.8 mV | 3.5 mV | 5.2 mV | 12.311 ns |
| 4 pF, ideal | 7.9 mV | 2.9 mV | 3.4 mV | 12.299 ns |
| Two units of 23 um, drawn | 10.4 mV | 3.4 mV | 4.9 mV | 12.305 ns |

With the drawn capacitors the taps stay within 4.9 mV (0.087 LSB) of their level at the end of every hold, against a hand figure of 4.4 mV, and within 3.4 mV (0.061 LSB) at a code centre when the outputs are read 5 ns after the hold edge. The largest kick, 10.4 mV on tap 17/32, comes 1.8 ns after a full-scale step to a far end, where every output is far from its trip point. The kick falls much more slowly than the capacitance grows, since the charge reaches the other taps through the string's units, 1.8 kohm each, and a tap with more capacitance shares it with them more slowly. Twice the capacitance, 4 pF a tap, takes the kick at a code centre from 3.4 mV only to 2.9 mV, for another 8500 um2 of capacitor. The rest of the kick comes from the trim on tap 17/32, and a trim whose fingers hold less channel charge would cut it at its source.

## Settling on the ladder

`ladder_settle` runs the settling bench of the comparator blocks again with both extracted blocks fed from the extracted ladder in place of the 675 ohm stand-in (`benches/ladder_settle.sp`, written by `benches/settle_deck.py`). The outputs kick the taps through the gates on them, as Tap decoupling describes.

| Corner | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|
| `ladder_settle`, bare ladder | 10.297 ns | 13.412 ns | 7.767 ns | 8.947 ns | 12.266 ns |
| `ladder_settle`, decoupled ladder | 10.662 ns | 13.572 ns | 7.822 ns | 9.117 ns | 12.305 ns |
| Shaped outputs, bare ladder | 12.565 ns | 19.800 ns | 9.282 ns | 20 ns | 20 ns |
| Shaped outputs, decoupled ladder | 12.979 ns | 20 ns | 8.591 ns | 20 ns | 20 ns |

The bare ladder's figures are runs of the same deck on the same extracted blocks with the extraction of the bare string. The slowest output is transition 13, rising from the bottom of full scale to the centre of code 13 on channel B, at every corner on the decoupled ladder. At fs, after the kick, the bare ladder's taps swing back about 1 mV below their level for the rest of the hold, which lowers the branch's reference current and lets the output, still rising slowly toward a level near its trip point, enter its band sooner. The decoupled taps come back without the swing and stay within 0.6 mV above their level after the first 8 ns, so the output takes 0.04 ns longer at fs and 0.37 ns longer at tt. At ss_hot the same output ends the hold 9 mV lower than on the bare ladder, and its shaped output, which ended the hold outside its band but on the right side of VDD/2, now ends it on the wrong side and reads 20 ns. The row is set by the blocks' own settling (see Mirror, clamp and settling) and stays in `signoff/pending`.

## Results

The figures come from `signoff sim signoff/flash4.toml` on the extracted cells, `ladder` at tt and `ladder_settle` at the five corners. The capacitors carry no DC current, so `tap_err` and `ladder_power` at the other corners are those of the bare ladder.

| Row | Limit | tt | ss_hot | ff_cold | sf | fs | State |
|---|---|---|---|---|---|---|---|
| `tap_err` | 0.05 LSB | 0.0044 | 0.0043 | 0.0045 | 0.0044 | 0.0044 | met |
| `tap_mc` | 0.1 LSB | 0.056, worst of 40 samples | | | | | met |
| `ladder_power` | 0.15 mW | 0.0563 | 0.0491 | 0.0663 | 0.0563 | 0.0563 | met |
| `ladder_settle` | 4 ns | 10.662 | 13.572 | 7.822 | 9.117 | 12.305 | missed |

The shaped outputs of the same runs settle in 12.979 ns at tt and 8.591 ns at ff_cold, and read 20 ns at ss_hot, sf and fs. In the 40-sample run the least of the samples' worst tap errors is 0.009 LSB. The extraction now holds the capacitors' mismatch draws as well, so its samples differ from those of the bare ladder, whose worst read 0.065 LSB.

# Track-and-hold

`track_hold` is one side of one channel of the track-and-hold. A transmission gate joins `VIN` to `HOLD` while `PHI` is high and `PHIB` low, and opens on the falling edge of `PHI`, the sampling edge. A second transmission gate, the calibration switch, joins `CALREF` to `HOLD` in the same way while `CPHI` is high and `CPHIB` low. `HOLD` carries the gate of one input transistor of a comparator block and no capacitor of its own. The quantiser uses four of them, a P side and an N side for each channel. The schematic is written by `schematics/generate.py` from the sizing table `schematics/track_hold.toml`, and the layout is drawn from the same table by `blocks/flash4/track_hold.py`.

| Port | Function |
|---|---|
| `VIN` | Input, one side of the differential input |
| `CALREF` | Calibration input, the ladder tap that `tap_select` puts on it |
| `PHI`, `PHIB` | Sampling phase of the input switch and its complement, `PHI` high while tracking |
| `CPHI`, `CPHIB` | Sampling phase of the calibration switch and its complement, `CPHI` high while tracking |
| `HOLD` | Held node, to the input transistor of a comparator block |
| `VDD`, `VSS` | 1.8 V and ground, also the bodies of the PMOS and NMOS devices |

In normal operation `CPHI` stays low and `CPHIB` high, so the calibration switch is open and `HOLD` samples `VIN`. While `CAL` is high the clock generator steers the sampling phase to `CPHI` and `CPHIB` and holds `PHI` low and `PHIB` high, so `HOLD` samples `CALREF`.

## Devices

| Device | Model | Fingers | W/L (um) | Gate | Source and drain |
|---|---|---|---|---|---|
| NMOS input switch | `nfet_01v8_lvt` | 2 | 0.42/0.15 | `PHI` | `VIN`, `HOLD` |
| PMOS input switch | `pfet_01v8` | 2 | 0.42/0.15 | `PHIB` | `VIN`, `HOLD` |
| NMOS input dummy | `nfet_01v8_lvt` | 1 | 0.42/0.15 | `PHIB` | `HOLD`, `HOLD` |
| PMOS input dummy | `pfet_01v8` | 1 | 0.42/0.15 | `PHI` | `HOLD`, `HOLD` |
| NMOS calibration switch | `nfet_01v8_lvt` | 2 | 0.42/0.15 | `CPHI` | `CALREF`, `HOLD` |
| PMOS calibration switch | `pfet_01v8` | 2 | 0.42/0.15 | `CPHIB` | `CALREF`, `HOLD` |
| NMOS calibration dummy | `nfet_01v8_lvt` | 1 | 0.42/0.15 | `CPHIB` | `HOLD`, `HOLD` |
| PMOS calibration dummy | `pfet_01v8` | 1 | 0.42/0.15 | `CPHI` | `HOLD`, `HOLD` |

The switches are the kit's least width, since every femtofarad that they add loads the input pin. A dummy is half of its switch and turns on as the switch turns off, so it takes back the channel charge that the switch leaves on `HOLD`, and its two overlaps cancel the switch's overlap on that side. The NMOS carries the low end of the input range and the PMOS the high end. Within the blocks' window, 0.9 V to 1.29 V, the NMOS is nearly off, since its threshold at 0.9 V of source is 0.80 V to 1.03 V over the corners."

The NMOS carries the low end of the input range and the PMOS the high end. At the bottom of the blocks' window, 0.9 V, both halves are weak. A standard NMOS there has a threshold of 0.80 V to 1.03 V over the locked corners and 1.03 V at ss and -40 C, where a switch of standard devices measures 250 kohm and leaves a held node 28 mV from 0.9 V after 19 ns of tracking from 3VDD/4. The NMOS devices are therefore low-threshold. Their threshold at 0.9 V of source is 0.59 V to 0.82 V over the locked corners and 0.86 V at ss and -40 C, and the switch at 0.9 V measures 4.9 kohm at tt, 9.2 kohm at ss_hot and 15 kohm at ss and -40 C. The kit allows the low-threshold NMOS at 0.15 um, so the gate area, the dummies' share of it and the layout are unchanged apart from the lvtn implant over the NMOS rows. The dummies take the flavour of their switch.

| Switch at 0.9 V | tt | ss_hot | ff_cold | sf | fs | ss, -40 C |
|---|---|---|---|---|---|---|
| Standard NMOS | 15.6 kohm | 24.5 kohm | 12.6 kohm | 6.5 kohm | 17.0 kohm | 250 kohm |
| Low-threshold NMOS | 4.9 kohm | 9.2 kohm | 2.7 kohm | 3.2 kohm | 8.6 kohm | 15.0 kohm |

Two other mends were weighed. Both halves low-threshold would need the PMOS at 0.35 um or longer, which more than doubles its gate area, its channel charge and its share of the input capacitance. Fingers of twice the width also bring the window's error under 1 mV, but double the switches' gate area and junctions at the input pin, where `th_cin_track` already misses. The rows have no end dummies, which cost 0.75 fF at the input pin (see Input capacitance).

`HOLD` has no capacitor. Block P's input gate, about 19.5 fF, with the switches and the wiring gives the held node about 32 fF in tracking on the extracted cells, three times the 10 fF that the noise row asks for. While the side holds, `track_hold` itself puts 9.2 fF on `HOLD` at tt (9.5 fF at ss_hot) in its extraction, at 0.9 V, from the junctions and overlaps of both switches, the channels of the dummies that are then on, and the wiring. The kick bench takes that figure for its `hold` parameter. A table `[hold]` with a side in um adds one MIM unit from `HOLD` to VSS beside the rings, for a design that needs one.

## Calibration switch

The calibration switch repeats the input switch device for device, with its own half-size dummies, so that both paths leave the same charge on `HOLD` at their sampling edges. The schematic generator and the layout refuse a sizing table whose `calibration_n` or `calibration_p` entry differs from `switch_n` or `switch_p`. The calibrated quantiser then sees only the difference between the two paths' steps at the sampling edge, which `th_cal_match` holds, and not the step itself.

In normal operation the calibration switch is open and its dummies are on. It adds 2.85 fF at the input pin in tracking at ss_hot, and the hand figure for the channels of its dummies is about 1 fF of that. The wiring couples `CALREF` into `HOLD` by 0.10 fF, as much as `VIN`.

## Hand figures of the first design

The figures of this section are of the first design, which had a 10.1 fF MIM unit on `HOLD` and no calibration switch. The dummies' cancellation that they show holds for both switches of the committed design.

The hand figures take the operating points of the switches from one-off runs of the schematic at each corner with the input at VDD/2, and the tracking capacitance at `VIN` from the same runs. The simulated figures come from the same schematic, from `th_noise` and from one-off runs of a 100 ps sampling edge and of an AC sweep, with and without the dummies.

| Corner | Tracking capacitance | Switch resistance | Tracking time constant, hand | Simulated | Noise, hand | `th_noise` |
|---|---|---|---|---|---|---|
| tt | 35.0 fF | 15.4 kohm | 0.54 ns | 0.50 ns | 0.688 mV | 0.681 mV |
| ss_hot | 37.2 fF | 24.3 kohm | 0.90 ns | 0.84 ns | 0.729 mV | 0.713 mV |
| ff_cold | 33.1 fF | 12.4 kohm | 0.41 ns | 0.38 ns | 0.624 mV | 0.627 mV |
| sf | 34.7 fF | 6.3 kohm | 0.22 ns | 0.21 ns | 0.692 mV | 0.681 mV |
| fs | 35.1 fF | 16.4 kohm | 0.57 ns | 0.56 ns | 0.688 mV | 0.681 mV |

The time constant is the switch resistance times the tracking capacitance, and the simulated figure is 1/(2 pi f) at the -3 dB frequency from `VIN` to `HOLD`. At VDD/2 both switches are weak, and the time constant falls to 0.24 ns to 0.42 ns at 23/32 of VDD. A full-scale step settles to 1 mV in 6.8 time constants, 6.1 ns at the slowest, well inside the 19 ns of tracking.

The noise is 2 sqrt(kT/C) of the tracking capacitance at the corner's temperature, doubled because an error e at one held node moves a transition by 2e of the differential input. Over the window `th_noise` reads at most 0.713 mV on the schematic. Block P's gate, about 19.5 fF, more than doubles the 10 fF that the noise alone would ask, so the noise is far inside its row.

Without the dummies, the step at the sampling edge is set by the charge that the gates couple into `HOLD` after each switch turns off, and by half of each switch's channel charge. The NMOS turns off when `PHI` falls below the input plus its threshold, and its gate overlap on `HOLD`, 0.207 fF, then couples the rest of the fall. The PMOS turns off when `PHIB` rises above the input less its threshold, and its overlap, 0.057 fF, couples the rest of the rise. The channel charges are the fingers' gate area, 0.126 um2 at 8.3 fF/um2, times the overdrive. The overlaps come from one-off AC runs between each phase and `HOLD` with the switches open.

| Corner | NMOS channel | PMOS channel | Overlaps | Step without dummies, hand | Simulated | With dummies, simulated |
|---|---|---|---|---|---|---|
| tt | 0 | 0.055 fC | -0.272 fC | -7.0 mV | -7.9 mV | 0.000 mV |
| ss_hot | 0 | 0.075 fC | -0.263 fC | -6.1 mV | -6.5 mV | -0.001 mV |
| ff_cold | 0 | 0.026 fC | -0.281 fC | -8.1 mV | -9.3 mV | 0.000 mV |
| sf | 0.101 fC | 0 | -0.249 fC | -8.7 mV | -10.9 mV | 0.010 mV |
| fs | 0 | 0.232 fC | -0.282 fC | -4.7 mV | -4.6 mV | -0.011 mV |

The NMOS overlap is nearly four times the PMOS one, and it dominates the step. With the dummies the hand figure is zero to first order, and the schematic steps by at most 0.28 mV over the window and the corners, at fs and 23/32 of VDD.

## Layout

Each switch is a column of two rings. Its NMOS row sits in a p ring and its PMOS row in an n ring 0.6 um above it. Each row runs its input, `HOLD`, `HOLD`, its input, with the dummy finger between the two `HOLD` strips, so the dummy shares its strips with the switch. The rows face each other with their `HOLD` buses and the switches' gate straps, and the input and the dummies' gate straps lie on the outer sides. Every net of a column runs on a met2 trunk, at 0.75 um pitch from the column's axis: `HOLD` on the axis, the phase and its complement at equal distances to either side, and the input 1.5 um out beside the complement. The calibration column is the input column mirrored, and the two columns share the inner sides of their rings. A met1 link 0.14 um wide joins the two `HOLD` trunks between the rings. It runs 0.12 um past each outer phase trunk, so it crosses each of the four phase trunks once. The cell is 7.72 um by 8.63 um.

The extraction gives `HOLD` 0.484 fF to `PHI` and 0.479 fF to `PHIB`, and, since the columns are mirror images, the same to `CPHI` and `CPHIB`. The pedestal reads at most 0.56 mV. The wiring adds 3.89 fF to `HOLD` and 2.57 fF to `VIN`. The cell is clean in DRC, LVS, extraction and LEF, and the guard check accepts its four rings.

## Benches

The benches load `HOLD` with input `INA` of the extracted `cmp_block_p`, with channel A selected, `INB` at VDD/2 and the taps from ideal sources, and drive the phases from sources with 100 ps edges. In `th_sample`, `th_noise` and `th_cin` the calibration switch is open and `CALREF` sits at the lowest tap's level, 16/32 of VDD.

| Bench | Deck | Figures |
|---|---|---|
| `th_sample` | `benches/th_sample.sp` | `track_err_mv`, the largest distance of `HOLD` from `VIN` at the start of the sampling edge after 19 ns of tracking, over four steps: full scale up and down, and from VDD/4 and from 3VDD/4 to 16/32 of VDD. `pedestal_mv`, the largest step of `HOLD` from the start of the sampling edge to 1 ns after it, with the input at each tap's level |
| `th_noise` | `benches/th_noise.sp` | `noise_mv`, the noise at `HOLD` with the switch closed, from 1 Hz to 100 GHz, doubled, largest over the taps' levels |
| `th_cin` | `benches/th_cin.sp` | `cin_track_ff` and `cin_hold_ff`, the capacitance at `VIN` at 10 MHz, tracking and holding, largest from VDD/4 to 3VDD/4 |
| `th_cal` | `benches/th_cal.sp` | `cal_match_mv`, the largest distance between the held values of the two paths 1 ns after a sampling edge, over the taps' levels |

The bench prints each step's error as `track_rise_mv`, `track_fall_mv`, `track_rise_mid_mv` and `track_fall_mid_mv`. Before each step to 16/32 of VDD the switch tracks the step's start for 10 ns. The steps to 16/32 of VDD follow the pedestal's edges, whose timing is unchanged, and the transient runs 197 ns at a maximum step of 10 ps.

`th_cal` runs two sides in one transient, each on its own block P. The first samples a level through `VIN` with `PHI` clocked, its calibration switch open and `CALREF` at the lowest tap's level. The second samples the same level through `CALREF` with `CPHI` clocked, its input switch open and `VIN` at VDD/4, the far end of the input range, so that the open input switch's leakage and coupling enter the figure. The level steps to each tap's level in turn, and each side tracks it for 9 ns before its sampling edge. The bench prints each side's held value less the level, `held_normal_K_mv` and `held_cal_K_mv`, and their difference `cal_match_K_mv`, for each tap K. It runs with a fixed step of 10 ps and takes about 65 CPU seconds on the extracted cells at tt.

## Results

The figures come from `signoff sim` of each bench at each corner on the extracted cells of the committed layouts.

| Row | Limit | tt | ss_hot | ff_cold | sf | fs | State |
|---|---|---|---|---|---|---|---|
| `th_pedestal` | 2.8 mV | 0.374 | 0.369 | 0.371 | 0.283 | 0.534 | met |
| `th_track` | 1 mV | 0.005 | 0.008 | 0.003 | 0.004 | 0.003 | met |
| `th_noise` | 1.41 mV | 0.684 | 0.746 | 0.601 | 0.688 | 0.677 | met |
| `th_cin_track` | 35 fF | 36.34 | 36.46 | 36.23 | 36.25 | 36.43 | missed |
| `th_cin_hold` | 5 fF | 3.69 | 3.77 | 3.60 | 3.66 | 3.72 | met |
| `th_cal_match` | 1.4 mV | 0.0005 | 0.0006 | 0.0009 | 0.0012 | 0.0011 | met |

The largest tracking error at every corner is that of the full-scale step down. The steps into the window leave at most 0.0002 mV.

The two paths match to about a microvolt, within which the figures of the single levels scatter in sign. The extracted netlists carry no mismatch, and the columns are mirror images, so the paths differ only in the open switch's input, which sits at VDD/4 for the input switch in calibration and at 16/32 of VDD for the calibration switch in normal operation. With the calibration switch, the kick bench's `hold` of 9.2 fF gives `hold_kick` 0.509 mV at tt and 0.463 mV at ss_hot.

The kit's switch model gives 0.93 of kT/C at zero drain voltage, so `noise_mv` reads a few percent low. A test on the schematic, with an ideal 18 fF for the block's input, holds `noise_mv` at each level within 10% of 2 sqrt(kT/C) of the tracking capacitance that `th_cin` measures there, and it reads 3% to 5% low. Against the 18 fF alone, which leaves out the switches' 7.5 fF, it reads 18% low, and that case stays in the tests as a listed miss.

`th_sample` and `th_cal` were run once outside the sign-off at the four crossings of the plan, with `signoff sim` of `signoff/characterise.toml` on the extracted cells.

| Crossing | Process | Temperature | R and C | `track_err_mv` | `pedestal_mv` | `cal_match_mv` |
|---|---|---|---|---|---|---|
| `ss_cold` | ss | -40 C | high | 0.005 | 0.287 | 0.0003 |
| `ff_hot` | ff | 85 C | low | 0.0004 | 0.512 | 0.0013 |
| `ss_low_rc` | ss | 85 C | low | 0.008 | 0.369 | 0.0006 |
| `ff_high_rc` | ff | -40 C | high | 0.003 | 0.371 | 0.0009 |

With standard NMOS devices the steps into the window left 5.03 mV from VDD/4 and 27.97 mV from 3VDD/4 at `ss_cold`, and the low-threshold NMOS brings them to 0.0001 mV and 0.0002 mV. At ss_hot they were 0.0004 mV and 0.0005 mV and are now 0.0001 mV each. In the tap selector at `ss_cold`, `calref_err_mv` falls from 27.4 mV to 0.935 mV.

The cell has no resistor or capacitor device, so a crossing reads as the locked corner of the same process and temperature.

## Input capacitance

`th_cin_track` misses at every corner. Block P's input with its wiring takes 22.7 fF of the 36.57 fF that design C below reads at ss_hot, the devices of `track_hold` 7.4 fF, of which the calibration switch takes 2.85 fF, and the wiring of `track_hold` 6.45 fF. With the 10.1 fF MIM unit kept, the committed layout reads 50.39 fF at ss_hot and 48.05 fF at tt, and its `cal_match_mv` 0.65 mV at tt, since `HOLD`'s climb to the capacitor crosses the calibration column's trunks only. Three changes were run at tt and ss_hot on the extracted cells, each on top of the one before.

| Design | Change | `th_cin_track` ss_hot | tt | Schematic ss_hot | `th_cin_hold` ss_hot | `th_pedestal` tt, ss_hot | `th_noise` tt, ss_hot | `th_track` tt, ss_hot | `cal_match_mv` tt, ss_hot |
|---|---|---|---|---|---|---|---|---|---|
| A | no MIM unit | 37.92 fF | 37.74 fF | 28.52 fF | 4.70 fF | 0.768, 0.755 | 0.667, 0.726 | 0.006, 0.009 | 0.0004, 0.0006 |
| B | A without the rows' end dummies | 37.17 fF | 37.00 fF | 27.31 fF | 4.01 fF | 0.692, 0.681 | 0.668, 0.727 | 0.006, 0.009 | 0.0004, 0.0006 |
| C | B with trunks at 0.75 um pitch, the rings 0.6 um apart and a thin `HOLD` link | 36.57 fF | 36.40 fF | 27.31 fF | 3.87 fF | 0.397, 0.388 | 0.672, 0.731 | 0.006, 0.009 | 0.0007, 0.0007 |

Design C with the low-threshold NMOS of Devices is the committed one, and it reads 36.46 fF at ss_hot and 36.34 fF at tt. In designs A and B the trunks stood at 0.5 um pitch, the rings 1.5 um apart and the link as tall as a bus, and `HOLD` coupled 0.010 fF to 0.011 fF more to `PHI` than to `PHIB`, against 0.004 fF in design C. Two further changes were extracted and not kept. A `HOLD` bus one level further from the gate strap took 0.03 fF off each phase but added 0.16 fF in all through the taller rings, and the input's trunk 2 um from the axis took 0.12 fF off its coupling to `PHIB` and added as much to the supplies. The row needs a smaller input transistor in the blocks, which `trip_mc` asks to grow. A tracking side of 36.5 fF and a holding side of 3.8 fF leave 9.7 fF of the 50 fF input capacitance row for the pin's wiring.

# Clock generator

`clock_gen` makes the sampling phases, the calibration phases and the channel selects of both channels from `CLK` and the phase bit `PH`. Channel A opens its sampling switch on the rising edge of `CLK` in even periods and channel B in odd periods, and each channel then holds for the whole period. `PH` comes from the encoder's divide-by-two flip-flop, toggles a little after each rising edge, and is high while channel A holds. Every edge that opens a switch or moves a select is taken from `CLK`, so none of them waits for `PH`. While `CAL` is high the sampling phase drives the calibration switches and the input switches stay open. While `TM` is high the clock is stopped, both channels' switches are closed and `PH` selects the channel.

The logic is a gate table, `schematics/clock_gen.toml`, which `schematics/gates.py` expands into transistors for the schematic and `blocks/flash4/logic.py` draws. The cell has 160 transistors and is drawn 28.9 um by 29.1 um.

## Ports

| Port | Direction | Function |
|---|---|---|
| `CLK` | input | Sampling clock, 50 MS/s |
| `PH` | input | High while channel A holds |
| `CAL` | input | Steers the sampling phases to the calibration switches |
| `TM` | input | Test mode: both channels track and `PH` selects |
| `PHI_A`, `PHI_B` | output | High while the channel's input switch is closed, to `PHI` of both `track_hold` sides |
| `PHIB_A`, `PHIB_B` | output | Complements of `PHI_A` and `PHI_B`, to `PHIB` |
| `CPHI_A`, `CPHI_B` | output | High while the channel's calibration switch is closed, to `CPHI` |
| `CPHIB_A`, `CPHIB_B` | output | Complements of `CPHI_A` and `CPHI_B`, to `CPHIB` |
| `SEL_A`, `SEL_B` | output | High while the channel holds, to `SELA` and `SELB` of both comparator blocks |
| `SELB_A`, `SELB_B` | output | Complements of `SEL_A` and `SEL_B`, wired to nothing in the front end |
| `VDD`, `VSS` | supply | |

The comparator blocks take `SEL_B` as the complement of `SEL_A` in their steering gates, which is why the select complements drive only their wiring.

## Logic

A latch holds `PH` while the clock is high. It is open while `CLK` is low or `TM` is high, so at each rising edge it still holds the channel of the period that is ending, and `PH` may toggle as soon as the latch has shut. Two three-input NAND gates take `CLK`, `TM` inverted and one latch output. The gate of the channel that is about to hold falls with `CLK`, one gate from the pin. Because `CLK` is already low when the latch opens again, a latch output that rises as it opens cannot pulse either gate at the falling edge.

Each channel's track signal is the NAND of its edge gate and an enable. The enable is `PH` (or its complement) ORed with `TM`, so in the test mode both channels track. Two NOR gates route the track signal to the input phase while `CAL` is low and to the calibration phase while it is high. The select of each channel is set by its own edge gate and kept by `PH` until the other channel's edge. The select gates take `PH` without `TM`, so `PH` selects in the test mode.

Every output and its complement pass two stages. The true output goes through two inverters, and the complement through an always-on transmission gate and an inverter, so that the pair cross together. The gates between `CLK` and the outputs favour the edges that open a switch or move a select. The closing edges follow `PH` and are not timed.

A sampling edge passes five stages: the edge gate, the track gate, the routing NOR, and the output pair's two stages. The select that rises passes four stages and the select that falls five.

## Loads

The bench loads each output with the capacitance that it drives in the front end.

| Output | Load | Basis |
|---|---|---|
| `PHI`, `PHIB`, `CPHI`, `CPHIB` | 14 fF | Switch and dummy gates of two sides, about 2 fF a side, and 10 fF of wiring |
| `SEL_A`, `SEL_B` | 90 fF | Steering gates and overlap of two blocks, about 40 fF a block, and 10 fF of wiring |
| `SELB_A`, `SELB_B` | 10 fF | Wiring only |

## Timing budget

| Row | Figure | Limit | Basis |
|---|---|---|---|
| Sampling delay | `clock_gen.sample_delay_ns` | at most 0.6 ns | Later of `PHI` falling and `PHIB` rising through VDD/2 after the 50% point of the rising `CLK` edge, input and calibration phases |
| Select delay | `clock_gen.select_delay_ns` | at most 0.6 ns | Later of the rising and the falling select, from the same point |
| Phase skew | `clock_gen.phase_skew_ps` | at most 50 ps, from the pedestal table below | Largest distance between a phase's crossing and its complement's, opening and closing |
| Channel skew | `clock_gen.channel_skew_ps` | at most 50 ps | Distance between the two channels' sampling delays |
| Power | `clock_gen.clock_power_mw` | at most 0.08 mW | VDD times the mean supply current over 8 periods at 50 MS/s, `CAL` low |
| Test mode | `clock_gen.test_mode_errors` | 0 | Outputs more than 10% of VDD from their rail in the 4 static states of `CLK` and `PH`, `CAL` low and high |

`PH` follows each rising `CLK` edge by 150 ps in the bench. On the schematic at ss and 85 C the latch still holds with `PH` moving at the mid-point of the `CLK` edge. On the drawn cell at ss and 85 C it holds with `PH` 60 ps after that point, but the channel skew grows from 44 ps to 49 ps with `PH` at 100 ps and to 58 ps at 60 ps, because `PH` then reaches the track gates while their edges are still moving.

The phase skew's limit comes from the track-and-hold's pedestal. The table gives `th_sample.pedestal_mv` on the schematics of `track_hold` and block P with `PHIB` shifted against `PHI`. A positive shift opens the PMOS switch after the NMOS switch.

| Shift of `PHIB` | tt | ss, 85 C | Largest change of one tap at tt | at ss, 85 C |
|---|---|---|---|---|
| -100 ps | 1.150 mV | 0.561 mV | 1.150 mV | 0.563 mV |
| -50 ps | 0.377 mV | 0.184 mV | 0.377 mV | 0.186 mV |
| -24 ps | 0.178 mV | 0.169 mV | 0.123 mV | 0.065 mV |
| 0 | 0.110 mV | 0.104 mV | | |
| 24 ps | 0.173 mV | 0.139 mV | 0.283 mV | 0.243 mV |
| 50 ps | 0.759 mV | 0.652 mV | 0.869 mV | 0.756 mV |
| 60 ps | 1.089 mV | 0.944 mV | 1.199 mV | 1.048 mV |
| 70 ps | 1.496 mV | 1.302 mV | 1.606 mV | 1.406 mV |
| 100 ps | 3.134 mV | 2.711 mV | 3.244 mV | 2.815 mV |

The pedestal grows far faster when the PMOS switch opens late. The largest change of one tap reaches 1 mV at about 54 ps of late `PHIB` at tt and 58 ps at ss and 85 C, and at about 93 ps of early `PHIB`. On the drawn cell `PHIB` rises 4 ps to 27 ps before `PHI` falls at ss and 85 C and at ff and -40 C, on the side where the pedestal changes least.

## Hand figures

A fan-out-of-three inverter of the kit's least size takes 58.7 ps a stage at tt, 73.8 ps at ss and 85 C, and 48.7 ps at ff and -40 C. Five stages give the sampling and the falling select edge.

| Corner | Five stages | Sampling delay, schematic | Select delay, schematic |
|---|---|---|---|
| tt | 0.294 ns | 0.242 ns | 0.316 ns |
| ss, 85 C | 0.369 ns | 0.286 ns | 0.378 ns |
| ff, -40 C | 0.244 ns | 0.209 ns | 0.266 ns |

The hand power is C VDD^2 f, with each output and internal net making one full cycle every two periods and the latch's clock one every period. The loads take 20.7 uW. The cell's own gates and drains, at 1.1 fF/um of gate width and 0.9 fF/um of drain width (the kit's tt models at the rails), take 24.7 uW, so the schematic's hand figure is 45.5 uW against 44.1 uW simulated at tt. The drawn cell adds 57 nets of wiring, 6 fF to 18 fF each, which take a further 27.7 uW by the same rule, so its hand figure is 73.2 uW against 71.9 uW simulated.

## Layout

`clock_gen` and `tap_select` are drawn from their gate tables by `blocks/flash4/logic.py`, with the expansion into transistors that the schematics use, so a change of width, fingers or gates in a table needs no change to the layout code. Each finger of a gate is a unit. Its NMOS network lies in a row inside a p+ ring, and its PMOS network lies in a row straight above it inside an n+ ring in one n-well, with the same gate nets on the same fingers. A series stack shares its diffusion, and its inner strips carry no contact. Neighbouring units share a source or drain strip wherever both rows allow, and islands of different threshold voltage keep 1 um apart.

Source and drain strips drop on li1 to met1 tracks below their row. Gates rise on poly to contact heads, which alternate between two bands so that neighbouring fingers keep poly spacing, and go on on li1 to met1 tracks above the row. The tracks of a channel are packed by the left-edge rule. A net with tracks in more than one channel runs on a vertical met2 trunk from its lowest track to its highest, and the trunks lie 0.4 um apart, each as near the median of its net's terminals as the others allow. Each supply has the track nearest the diffusion in every row of its own ring, and that track runs out to the ring on both sides. A supply that a gate of the other ring takes, as the always-on transmission gates of `clock_gen` do, reaches it on a trunk. Every port is labelled on its met1.

The order of the units and the count of row pairs are chosen by area. A search that starts from table order moves each unit up to five places while that lowers an estimate of the area, and the cell takes the count of row pairs of least drawn area among those no more than twice as long as wide. Every diffusion must lie within 14.5 um of its ring, the only tap of its group, and a count that breaks this is refused.

The clock generator's 160 transistors lie in row pairs drawn 28.9 um by 29.1 um (841 um2). The wiring roughly doubles the load of every stage, which takes the sampling delay from 0.29 ns on the schematic to 0.55 ns at ss_hot. The engine routes the two channels' gates apart, and not as mirror images, so their wiring differs, which sets most of the channel skew. The cell is clean in DRC, LVS, extraction and LEF, and the guard check accepts both rings.

## Results

The figures are from `signoff sim signoff/flash4.toml clock_gen`, on the schematic and on the drawn cell extracted with its capacitance.

| Corner | Sampling delay | Select delay | Phase skew | Channel skew | Power | Test mode errors |
|---|---|---|---|---|---|---|
| tt, schematic | 0.242 ns | 0.316 ns | 10.0 ps | 0.1 ps | 0.0441 mW | 0 |
| ss, 85 C, schematic | 0.286 ns | 0.378 ns | 14.6 ps | 0.2 ps | 0.0449 mW | 0 |
| ff, -40 C, schematic | 0.209 ns | 0.266 ns | 5.4 ps | 0.1 ps | 0.0431 mW | 0 |
| sf, schematic | 0.245 ns | 0.313 ns | 6.8 ps | 0.1 ps | 0.0436 mW | 0 |
| fs, schematic | 0.245 ns | 0.324 ns | 12.8 ps | 0.0 ps | 0.0446 mW | 0 |
| tt, extracted | 0.461 ns | 0.474 ns | 23.5 ps | 34.9 ps | 0.0719 mW | 0 |
| ss, 85 C, extracted | 0.552 ns | 0.558 ns | 27.4 ps | 43.7 ps | 0.0727 mW | 0 |
| ff, -40 C, extracted | 0.391 ns | 0.403 ns | 21.1 ps | 28.8 ps | 0.0710 mW | 0 |
| sf, extracted | 0.464 ns | 0.476 ns | 22.5 ps | 34.7 ps | 0.0714 mW | 0 |
| fs, extracted | 0.465 ns | 0.479 ns | 25.0 ps | 35.6 ps | 0.0724 mW | 0 |

The drawn cell's wiring roughly doubles every stage's load, and the two channels' routes differ, which sets the channel skew. Most of the skew is in the calibration phases. The crossings, on the drawn cell, are from `signoff sim signoff/characterise.toml clock_gen`.

| Crossing | Sampling delay | Select delay | Phase skew | Channel skew | Power | Test mode errors |
|---|---|---|---|---|---|---|
| ss, -40 C | 0.523 ns | 0.530 ns | 37.0 ps | 40.1 ps | 0.0712 mW | 0 |
| ff, 85 C | 0.413 ns | 0.428 ns | 22.3 ps | 30.6 ps | 0.0758 mW | 0 |
| ss, low R and C | 0.552 ns | 0.558 ns | 27.4 ps | 43.7 ps | 0.0727 mW | 0 |
| ff, high R and C | 0.391 ns | 0.403 ns | 21.1 ps | 28.8 ps | 0.0710 mW | 0 |

The bench takes about 22 CPU seconds on the schematic and 27 on the drawn cell, extraction included.

## Bench

`benches/clock_gen.sp` runs 15.8 periods at a 10 ps maximum step. `CAL` is low for the first 10 periods, over which the power is taken, and rises 2.25 periods before the four calibration edges that are measured. The test mode is then checked at eight operating points. A time that a measure cannot find voids the run. `tests/test_clock_gen.py` runs the deck on a stand-in whose outputs follow `PH` through lossless lines of known delay.

# Tap selector

`tap_select` puts one of the ladder's eight taps on `CALREF` in calibration mode. The calibration switches of all four track-and-hold sides sample `CALREF`, so that every branch on the selected tap sees its own transition level at its input. The select bits choose `TAP16` to `TAP23` in binary, code 0 for `TAP16`. Three inverters give the complements of the bits, eight three-input NAND gates decode them, and an inverter after each NAND gives the enable of one tap. Each tap reaches `CALREF` through a transmission gate, whose NMOS takes the enable and whose PMOS takes the NAND's output. The schematic is written by `schematics/generate.py` from the gate table `schematics/tap_select.toml`, and the layout is drawn from the same table by `blocks/flash4/logic.py`.

| Port | Function |
|---|---|
| `TAP16` to `TAP23` | Ladder taps at 16/32 to 23/32 of VDD |
| `S0`, `S1`, `S2` | Select bits, `S0` the least significant. Code k puts `TAP(16 + k)` on `CALREF` |
| `CALREF` | The selected tap, to the calibration switches of the four sides |
| `VDD`, `VSS` | 1.8 V and ground, also the bodies of the PMOS and NMOS devices |

## Devices

| Device | Model | Count | W/L (um) |
|---|---|---|---|
| Inverter and NAND NMOS | `nfet_01v8` | 35 | 0.42/0.15 |
| Inverter and NAND PMOS | `pfet_01v8` | 35 | 0.84/0.15 |
| Tap switch NMOS | `nfet_01v8_lvt` | 8 | 1.0/0.35 |
| Tap switch PMOS | `pfet_01v8_lvt` | 8 | 1.0/0.35 |

The taps lie between 0.9 V and 1.29 V, where both halves of a standard gate are weak. With its source at 0.9 V a standard NMOS has 0.9 V of gate drive against a threshold that the body effect raises to between 0.80 V and 1.03 V over the corners, and a standard PMOS has the same 0.9 V against its own raised threshold. A gate of standard devices 1 um wide reaches 28 kohm at ff and -40 C, and 157 kohm at ss and -40 C, a crossing of the plan. A low-threshold NMOS beside a standard PMOS still reaches 60 kohm there. With both halves of the low-threshold flavour at the PMOS's least length of 0.35 um, each switch stays between 3.5 kohm and 12.0 kohm at every tap, corner and crossing. The table gives both halves of a gate one length. The longer NMOS costs nothing where it matters, since the low-threshold NMOS's threshold is higher at its least length, and the worst switch reads 13.9 kohm with a 0.15 um NMOS. Both halves are 1.0 um wide, so that their overlap charges cancel as they switch.

The switch resistance, small-signal at each tap's level, in kohm:

| Corner | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 |
|---|---|---|---|---|---|---|---|---|
| tt | 4.8 | 5.6 | 6.7 | 7.8 | 8.3 | 8.1 | 7.5 | 7.0 |
| ss_hot | 6.3 | 7.3 | 8.6 | 9.8 | 10.3 | 10.0 | 9.4 | 8.7 |
| ff_cold | 3.5 | 4.2 | 5.3 | 6.3 | 6.7 | 6.4 | 5.9 | 5.4 |
| sf | 4.6 | 5.4 | 6.5 | 7.9 | 9.1 | 9.6 | 9.1 | 8.4 |
| fs | 5.1 | 6.1 | 7.1 | 7.7 | 7.6 | 7.2 | 6.7 | 6.2 |
| ss at -40 C | 6.4 | 8.6 | 11.1 | 12.0 | 11.0 | 9.7 | 8.6 | 7.7 |
| ff at 85 C | 4.1 | 4.6 | 5.2 | 5.9 | 6.6 | 6.9 | 6.7 | 6.4 |

The switches' size barely moves `calref_err` at the five corners, because the ladder sets it. In one-off runs of the schematic the committed switches read 0.92 mV to 0.99 mV, standard switches of 1 um 0.88 mV to 0.97 mV, standard switches of 2 um 0.77 mV to 0.83 mV, and a low-threshold NMOS of 0.42 um beside a standard PMOS of 0.42 um 1.00 mV to 1.07 mV. The size shows at ss and -40 C, where the one-tap steps read 0.12 mV with the committed switches, 1.28 mV with the standard ones of 1 um and 4.15 mV with the smallest.

## Hand figures

The selected switch settles `CALREF` long before a side's switch opens. On the schematic `CALREF` carries 72 fF at tt, 52 fF of it in the two tracking sides, each the block's 19.5 fF and 6.6 fF of its switches, and 20 fF of its own in the eight tap switches and the holding sides' calibration switches. Behind the worst switch that is at most 0.9 ns, so the 19 ns of tracking hold over 20 time constants.

The error comes from the ladder. When the select bits change at the start of channel A's tracking, `CALREF` and A's two held nodes still hold the old tap, and they take a charge Q1, `CALREF`'s capacitance times the step, from the new tap. A samples 19 ns later. One period after the change, channel B's held nodes, which sampled the old tap, take a charge Q2, their own capacitance times the step, from the same tap. A's hold ends 19 ns after that, at the clock edge where B samples and the outputs are registered. If g(t) is a tap's move t after a unit of charge is taken from it, A's error against the tap at that edge is the step times C_B g(19 ns) less C_CALREF (g(19 ns) - g(39 ns)), where C_B is B's two held nodes. The two terms have opposite signs. B's charge, not yet back by the edge, moves the tap one way from the value that A sampled, and the part of the first charge that comes back between the two moments moves it the other way.

g comes from the string's RC network, 32 units with the ladder's decoupling of 2.14 pF on each of the eight taps. Charge taken from one tap spreads over its neighbours' capacitors with time constants of 6 ns and 20 ns, and the group of taps then recovers through the string with 195 ns at tt, 252 ns at ss_hot and 146 ns at ff_cold. At tt g is 0.085 mV/fC at 19 ns and 0.050 mV/fC at 39 ns at `TAP23`, and 0.097 mV/fC and 0.062 mV/fC at `TAP16`. Nineteen nanoseconds after a dump a tap thus moves as though the charge sat on 10 pF to 12 pF, the decoupling of five taps.

The table gives the figures for the steps between `TAP16` and `TAP23` (0.394 V) on the schematic, with `CALREF`'s capacitance from the bench's AC run. The simulated figures are those of channels A and B.

| Corner | Worst switch | C_CALREF | Time constant | Q1 | Q2 | Slowest recovery | 16 to 23, hand | Simulated | 23 to 16, hand | Simulated |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8.3 kohm | 72.0 fF | 0.60 ns | 28.4 fC | 20.6 fC | 195 ns | 0.77 mV | 0.69, 0.73 mV | -1.01 mV | -0.96, -0.97 mV |
| ss_hot | 10.3 kohm | 73.5 fF | 0.76 ns | 28.9 fC | 20.8 fC | 252 ns | 0.83 mV | 0.73, 0.76 mV | -1.06 mV | -0.96, -0.98 mV |
| ff_cold | 6.7 kohm | 70.1 fF | 0.47 ns | 27.6 fC | 20.3 fC | 146 ns | 0.70 mV | 0.63, 0.67 mV | -0.95 mV | -0.92, -0.93 mV |
| sf | 9.6 kohm | 69.8 fF | 0.67 ns | 27.5 fC | 20.2 fC | 195 ns | 0.77 mV | 0.70, 0.74 mV | -1.00 mV | -0.96, -0.97 mV |
| fs | 7.7 kohm | 72.9 fF | 0.56 ns | 28.7 fC | 20.7 fC | 195 ns | 0.77 mV | 0.67, 0.70 mV | -1.00 mV | -0.98, -0.99 mV |

The hand figures lie within 16% of the simulated ones. On the extracted cells `CALREF` carries 94 fF to 101 fF, of which 37 fF to 41 fF is its own, and the hand figures of 0.58 mV to 0.71 mV and -0.83 mV to -0.94 mV stand against simulated ones of 0.40 mV to 0.50 mV and -0.90 mV to -0.96 mV. The hand network leaves out the extracted wiring of the ladder, and its figure for the rising steps reads up to 1.55 times the extracted one. A one-tap step is a seventh of the full one, a hand figure of 0.10 mV to 0.15 mV, and the schematic reads 0.11 mV to 0.18 mV.

## Bench

`benches/tap_select.sp` instantiates the ladder, the selector and four `track_hold` sides in calibration mode, with their input switches open and `VIN` at VDD/4. Each held node also carries an ideal 19.5 fF for the block's input gate. Channel A's calibration phase is high for 19 ns from every 40 ns and channel B's from 20 ns later, with 100 ps edges, and both channels track at first so that the held nodes start at the tap. The select bits change at the start of a channel's tracking, from 16 to 23 and back on each channel, and by one tap from 19 to 20, 20 to 19 and 19 to 20, after a step from 16 to 19 that is not measured. The changes lie 160 ns to 320 ns apart, so that the taps have recovered from the step before. The transient runs 1.9 us at a maximum step of 200 ps, which moves the figure by under 0.1% against 50 ps at tt and at ss_hot on the schematic, and by 0.3% against 100 ps at tt on the extracted cells.

| Figure | Meaning |
|---|---|
| `calref_err_mv` | Largest error of a held node against its tap after a change of tap, over the seven steps and both sides of the channel measured |
| `calref_err_C_F_T_mv` | The same for the step from tap F to tap T on channel C, signed |
| `tap_load_ff` | Capacitance that the selector puts on a tap with another tap selected, at 10 MHz, largest over the taps |
| `tap_load_on_ff` | The same for the selected tap, with `CALREF`'s whole load behind its switch |

A side's error is its held value at the end of the hold that follows its switch's opening, less the selected tap at that moment. The hold ends at the other channel's sampling edge, where the outputs are registered. The other channel's calibration switches kick `CALREF` by about 20 mV as they open, and the tap by up to 0.5 mV within the next nanosecond on the extracted cells, so a reading 1 ns later, as the side's own switch closes, would move the steps' errors by -0.1 mV to -0.5 mV. The held node's step across its own opening edge, the pedestal that `th_cal_match` holds, is taken out of the error. The AC runs drive each tap's pin through a 0 V source between the ladder and the selector, and the load is the imaginary part of the pin's current over its voltage.

With the calibration sides on `CALREF` and the top code selected, the simulator's operating point can put the ladder's nodes at several volts, so the deck starts the taps at their levels with a `.nodeset`. It prints neither `calref_err_mv` nor the load figures when a tap starts more than 1% of VDD from its level, in the transient or in an AC run, or when the transient stops short, so that such a run fails.

`tests/test_tap_select.py` runs the deck on the stand-ins of `tests/cases/benches/tap_select_rc.spice`, which put each tap through a known resistance on `CALREF` and the held nodes behind ideal switches. A step of seven taps then leaves the step times exp(-18.95 ns/RC), 1.454 mV for 86.7 kohm, just past the row. The tests also hold each step's sign, the slowest step and the slower side in either order, the largest tap load in either order and the selected tap's load behind its resistor, and they check that taps off their levels and a missing selector fail.

## Layout

The selector is drawn by the same engine as the clock generator (see Clock generator, Layout), 17.9 um by 23.7 um (424 um2). It is clean in DRC, LVS, extraction and LEF, and the guard check accepts both rings.

## Results

The schematic's figures come from `signoff sim signoff/flash4.toml tap_select --schematic` at each corner, one thread each, and the extracted ones from the sign-off run of `.ci/run` on a clean clone, with the track-and-hold's low-threshold switches. A run takes about 19 CPU seconds on the schematic and 30 CPU seconds to 36 CPU seconds on the extracted cells.

| Figure | Netlist | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| `calref_err_mv` | schematic | 0.970 | 0.975 | 0.929 | 0.967 | 0.988 |
| `calref_err_mv` | extracted | 0.977 | 0.976 | 0.929 | 0.951 | 0.984 |
| `tap_load_ff` | schematic | 1.11 | 1.20 | 1.01 | 1.07 | 1.14 |
| `tap_load_ff` | extracted | 6.16 | 6.25 | 6.06 | 6.11 | 6.19 |
| `tap_load_on_ff` | schematic | 72.0 | 73.5 | 70.1 | 70.4 | 73.0 |
| `tap_load_on_ff` | extracted | 99.1 | 100.0 | 97.8 | 98.0 | 99.7 |

`calref_err` is at most 0.98 mV against its row of 1.4 mV. The switches' own junctions and overlaps put about 1.1 fF on each tap, and the layout's wiring about 5 fF more, about 0.3% of the tap's decoupling. Most of that wiring couples to other nets. `TAP17` and `TAP18` couple to each other by 1.75 fF and `TAP18` to `CALREF` by 1.75 fF, and `TAP16`, `TAP19` and `TAP20` couple by 1.1 fF to 1.5 fF each to the enables of other taps' switches, which kick those taps as the code changes.

## Crossings

The bench was run once on the extracted cells at the four crossings of the plan, with `signoff sim signoff/characterise.toml tap_select`.

| Figure | ss at -40 C, high R and C | ff at 85 C, low R and C | ss at 85 C, low R and C | ff at -40 C, high R and C |
|---|---|---|---|---|
| `calref_err_mv` | 27.4, and 0.935 with the mended track-and-hold | 0.949 | 0.788 | 1.026 |
| `tap_load_ff` | 6.21 | 6.09 | 6.25 | 6.06 |
| `tap_load_on_ff` | 98.3 | 99.5 | 100.7 | 98.5 |

At ss and -40 C the steps down to `TAP16` first missed the row by twenty times, and the error was the track-and-hold's. Its calibration switch, then two fingers of standard devices 0.42 um wide, was 250 kohm at `TAP16` and 300 kohm at `TAP17` there, so a held node that started 0.39 V above `TAP16` was still 27 mV above `CALREF` when its switch opened, while the selector held `CALREF` within 1.2 mV of the tap. The input switch is the same device, and `th_sample` then read the tracking error only at VDD/4 and 3VDD/4, where one half of the gate is strong. Both switches now have low-threshold NMOS halves, and `th_sample` steps into the window as well (see Track-and-hold). With them `calref_err_mv` reads 0.935 mV at ss and -40 C. The steps by one tap, which the selector's own resistance sets at that crossing, read 0.06 mV.

# Front-end budgets

The front end's rows share three of the specification's rows: settling, power and DNL. Each part's share is a row of its own in `signoff/flash4.toml`, and the front end's benches will measure the sums.

## Settling

The settling row counts 5 ns from the 50% point of the rising `CLK` edge. The comparator blocks' benches start their steps at an ideal select edge, so their 4 ns count from the select edge, and the clock path comes before them.

| Part | Share | Row | Worst figure |
|---|---|---|---|
| Clock path to the select edges | 0.6 ns | `clock_select_delay` | 0.558 ns at ss_hot |
| Clock path to the opening of the sampling switch | 0.6 ns, beside the select edge | `clock_sample_delay` | 0.552 ns at ss_hot |
| Track-and-hold after its sampling edge | 0.4 ns | none yet | |
| Comparator blocks, shaping inverters and ladder | 4 ns | `block_settle`, `block_settle_shaped`, `ladder_settle` | 13.57 ns at ss_hot, missed |

The sampling switch opens with the select edge or before it, so its delay runs beside the select's and not after it. The track-and-hold's share covers the held node's step at its edge and the slope of the clock's edges, which the blocks' benches take as ideal. The blocks' rows are missed, so the budget does not close yet (see Mirror, clamp and settling).

## Power

| Part | Share | Row | Worst figure |
|---|---|---|---|
| Comparator blocks | 0.6 mW | `block_power` | 0.791 mW at ff_cold, missed |
| Ladder | 0.15 mW | `ladder_power` | 0.0663 mW at ff_cold |
| Clock generator | 0.08 mW | `clock_power` | 0.0727 mW at ss_hot |
| Encoder, trim register and output drivers | 0.17 mW | step 5 | |

The track-and-holds and the tap selector draw no static current. The charge of their gates is in the clock generator's figure, and the tap selector's decoder does not switch while the quantiser runs.

## DNL

A code width is the distance between two neighbouring transitions, so each contribution below enters with the worst sum of its effect on both. The middle code, between the blocks, also takes every error common to the held nodes four times over, which is why the input common mode must stay near VDD/2 (see Comparator blocks).

| Contribution | Row | Limit | Worst effect on a code width | Measured | Effect |
|---|---|---|---|---|---|
| Trip points after the trim, systematic | `trip_err` | 0.1 LSB | 0.2 LSB | 0.061 LSB | 0.12 LSB |
| Trip points after the trim, with mismatch | `trip_mc` | 0.25 LSB, taking in the above | 0.5 LSB | 0.127 LSB | 0.25 LSB |
| Half the two inputs' difference, kept by each channel | `trip_mc`, taken in | | | 0.04 LSB to 0.05 LSB, one sigma | 0.08 LSB to 0.10 LSB, one sigma |
| Temperature after calibration | `trip_drift` | 0.1 LSB | 0.2 LSB | 0.330 LSB | 0.66 LSB |
| Ladder taps, systematic | `tap_err` | 0.05 LSB | 0.1 LSB | 0.0045 LSB | 0.009 LSB |
| Ladder taps with mismatch | `tap_mc` | 0.1 LSB, taking in the above | 0.2 LSB | 0.065 LSB | 0.13 LSB |
| Pedestal, common to both sides | `th_pedestal` | 2.8 mV | 0.1 LSB | 0.534 mV | 0.019 LSB |
| Calibration path against input path | `th_cal_match` | 1.4 mV | 0.05 LSB | 0.0012 mV | 0.00004 LSB |
| Kick on a held gate | `hold_kick` | 1 mV | 0.036 LSB | 0.536 mV | 0.019 LSB |
| Tracking error | `th_track` | 1 mV | 0.036 LSB | 0.011 mV | 0.0004 LSB |
| Pedestal mismatch between the sides | none, a one-off run | | | 0.66 mV, one sigma a side, first design | 0.017 LSB, one sigma |
| Calibration path against input path, with mismatch | none, a one-off run | | | 0.79 mV, one sigma, at tap 16/32 | 0.020 LSB, one sigma |

The ladder's rows are already given at the differential input. With every row at its limit, the trip points' mismatch row alone spends the 0.5 LSB DNL row, and the worst-case sum of the rows that take in the others is 0.87 LSB, so the budget holds only because the ladder's, pedestal's and kick's shares are far below their limits and the spreads add in power, not in sum. With the measured figures the trimmed trip points take half of the DNL row under mismatch. A change of temperature after calibration takes more than the row allows, which is why `trip_drift` is in `signoff/pending` and the quantiser must be calibrated again after one. The pedestal's spread is independent between the two sides, so it moves the middle code by 2 sqrt(2) times a side's spread, 1.9 mV. The sampling path, pedestal and tracking together take under 0.05 LSB, and under 0.1 LSB with three sigmas of that spread.

After calibration the common pedestal of the input path is cancelled, since the search runs on values held through the calibration switch, which steps alike. The block benches find their codes from DC operating points and see the input path's whole pedestal, so their `trip_err` holds it. What the calibrated quantiser keeps is the difference between the two paths. Without mismatch the two switches are mirror images and differ by about a microvolt. Under mismatch they are two independent switches. A one-off 10-sample run of `th_cal` at tt on the extracted cells (`signoff sim signoff/flash4.toml th_cal --samples 10`) spread the difference by 0.79 mV at tap 16/32 and 0.48 mV at tap 23/32 (one sigma), and the worst sample read 1.73 mV, past the 1.4 mV of `th_cal_match`, which is held at the corners without mismatch. The bench's two paths are on two sides, each with its own block P, so the run compares the input switch of one side with the calibration switch of another. On one side the two switches are as independent, and the spread is of the same kind. It enters the budget in power with the other spreads, and it is not a locked row. A wider pair of switches would narrow it at the cost of input capacitance, which `th_cin_track` already misses.


# Planted faults

Each fault is a patch in `tests/faults/` that sign-off applies to a copy of the project. It changes the schematic and the layout generator together, so the copy is still clean in LVS and only a row of the specification can catch it.

| Fault | Change | Must fail | Faulted figure | Clean figure |
|---|---|---|---|---|
| `ladder_tap_short` | Unit 16 of the ladder shorted by a met1 strip along its body, so tap 16 is joined to the node below it | `tap_err` | 0.512 LSB at every corner | 0.0043 to 0.0045 LSB |
| `cmp_nmos_double_width` | The fixed reference NMOS of block P's branch 1 (tap 16/32) at twice its finger width, 0.84 um | `trim_centre` | 22, 23, 23, 30 and 12 steps at tt, ss_hot, ff_cold, sf and fs | 1, 3, 4, 13 and 20 steps (every branch) |

Sign-off catches both faults. The search cancels the doubled reference within its range, so `trip_err` no longer sees it, and the fault is named against `trim_centre`, under Trim. Before the trim, the untrimmed blocks' doubled reference moved branch 1 by 3.13, 3.83, 2.50, 3.66 and 2.62 LSB at tt, ss_hot, ff_cold, sf and fs, and the figures below are of that design.

The doubled reference carries 2.04 times the current at the trip point, so by the square law the input must rise by (sqrt(2) - 1) times its 340 mV overdrive at tt, 141 mV, or 2.5 LSB, to balance it. The branch moved by 3.13 LSB (176 mV). The input's own curve in the model needs 158 mV to double its current, 2.8 LSB. The remaining 0.3 LSB was not traced. The mirror, whose diode voltage rises with the current, may account for it. The design review estimated 0.65 to 1.9 LSB at tt, below both figures. The single-ended square-law shift, 1.25 LSB before the factor of two that refers it to the differential input, would fall in that range, but the review does not give its working.
