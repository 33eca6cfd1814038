# Riolay

Riolay is a Python library of typed layout primitives for the SKY130 process, and a 4-bit pseudo-differential flash quantiser built from them as its proof. Each primitive is a frozen dataclass whose fields are its electrical and geometric parameters. It draws its own diffusion, poly, contacts, local interconnect and metal with klayout.db, and writes three views of itself, one cell per file: `NAME.gds`, `NAME.spice` and `NAME.lef`.

```python
from riolay.primitives import Mirror

mirror = Mirror("pfet_01v8_lvt", w=2.0, l=2.0, ratios=(1, 2))
mirror.write("build/mine")
```

The primitives of this release are `Mos`, `MosPair`, `Mirror`, `CommonCentroid`, `PolyLadder`, `MimArray` and `GuardRing`. Their ports, parameters and arrangement are described in `doc/primitives.md`, with the guard-ring and dummy check that every drawn cell passes. The quantiser's comparator blocks `cmp_block_p` and `cmp_block_n`, with a trim in every branch, its reference `ladder` with MIM decoupling on its taps, one side of its track-and-hold, `track_hold`, with its calibration switch, and the logic cells `clock_gen` and `tap_select` are drawn from the primitives by `python3 -m blocks.flash4` and signed off after extraction. The logic cells are drawn from gate tables, which `schematics/gates.py` expands into transistors for both the schematic and the layout. The benches that measure a trip point or a settling time find each branch's trim code by successive approximation in their control scripts before they measure. Their schematics, sizing, layout and results are described in `doc/design.md`, with the planted faults that the sign-off must catch. What is not built or not met yet is listed in `signoff/pending`.

## Set-up and use

On a machine with the SKY130 kit in `$PDK_ROOT`, ngspice, xschem, Magic, Netgen, KLayout and `signoff` on the path, two commands do all the set-up and the work:

| Command | Does |
|---|---|
| `make` | Makes a Python environment in `build/venv`, builds every view and layout and netlists the schematics into `build/`, and runs the sign-off on each configuration |
| `make test` | The same, the pytest tests, the guard-ring and dummy check on every drawn cell, and the resistor size check of the extracted ladder |

`make views` renews the committed views in `views/` after a change to the library. The generated decks in `benches/` are renewed by `python3 benches/trip_deck.py`, `python3 benches/settle_deck.py` and `python3 benches/trim_sweep.py`. `signoff/characterise.toml` holds the benches that the design note's characterisation runs outside CI, one at a time with `signoff sim signoff/characterise.toml BENCH --corner CORNER`: the sweep of every trim code, the untrimmed trip points, and the trip, settling, track-and-hold calibration, clock generator and tap selector benches at the four crossings. `make schematics-source` renews the committed schematics in `schematics/` after a change to their sizing table, and `make schematics` netlists them into `build/schematics/`. CI runs `.ci/run`, which calls `make test` with an empty home folder and prints the open items.

## Tools

The project needs these tools, which it does not install:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction, LEF, the benches over corners and mismatch, and the lock compare |
| ngspice | Benches, and the bench tests |
| xschem | Netlists the schematics |
| Magic, Netgen, KLayout | Called by `signoff` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is not a sign-off.

The library draws with klayout.db, pinned in `requirements.txt`.

## Layout of the repository

| Path | Contents |
|---|---|
| `riolay/` | The library: the SKY130 table (`sky130.toml`, read by `tech.py`), drawing helpers, primitives, the catalogue of signed-off instances, the guard-ring and dummy check and the resistor size check |
| `blocks/flash4/` | The quantiser's cells, composed from the primitives |
| `schematics/` | xschem schematics and symbols of the quantiser's cells, their sizing and gate tables and their generator |
| `benches/` | ngspice testbenches and the scripts that read their output |
| `views/` | Committed SPICE and LEF views of the signed-off instances, written by `python3 -m riolay.build` |
| `signoff/` | Sign-off configurations, the locked limits and `pending` |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | The primitives' manual, the quantiser's design note and the design review table |

The limits under `signoff/*.limits.toml` are copies of the locked specification and are never edited.
