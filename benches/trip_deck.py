#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from search import BRANCHES, SHUNT, TAPS, search, sources, trim_pins, trip_levels  # noqa: E402

DRIFT = {"cold": -40, "hot": 85}
COLUMNS = [f"p{k}" for k in range(1, 9)] + [f"n{k}" for k in range(1, 8)]
SAVED = " ".join(f"v({name})" for name in COLUMNS + [f"i{name}" for name in COLUMNS])


def instance(block):
    count = BRANCHES[block]
    references = [f"r{block}{k}" for k in range(1, count + 1)]
    outputs = [f"{block}{k}" for k in range(1, count + 1)]
    pins = ["ina", "inb", "sela", "selb", *references, *trim_pins(block), *outputs, "vdd", "0"]
    return f"X{block.upper()} " + " ".join(pins) + f" cmp_block_{block}"


def select(channel):
    high, low = ("vsela", "vselb") if channel == "a" else ("vselb", "vsela")
    other = "vb" if channel == "a" else "va"
    return ["let volts = v(vdd)", f"alter {high} dc = $&volts", f"alter {low} dc = 0",
            "let volts = v(vdd) / 2", f"alter {other} dc = $&volts"]


def sweeps(suffix=""):
    """DC sweeps of each channel's input, written to trip<suffix>_a.txt and trip<suffix>_b.txt."""
    lines = []
    for channel in ("a", "b"):
        lines += ["op", *select(channel), f"dc V{channel.upper()} 0.8 1.4 5m",
                  f"wrdata trip{suffix}_{channel}.txt {SAVED}"]
    return lines


def deck(drift=False, search_codes=True):
    references = [f"VR{block.upper()}{k} r{block}{k} 0 {{vdd * {tap} / 32}}"
                  for block in BRANCHES for k, tap in TAPS[block].items()]
    inverters = [f"XI{name.upper()} {name} i{name} vdd shaping_inverter" for name in COLUMNS]
    channels = {"a": ("va", select("a")), "b": ("vb", select("b"))}
    rest = ["let volts = v(vdd) / 2", "alter va dc = $&volts", "alter vb dc = $&volts"]
    control = search(channels, trip_levels(), {name: f"v({name})" for name in COLUMNS}, rest) if search_codes else []
    if drift:
        title = "comparator block trip points at -40 C and 85 C after a trim search at the corner's temperature"
    elif search_codes:
        title = "comparator block trip points after the trim search, a DC sweep of each channel's input"
    else:
        title = "comparator block trip points at the middle trim code, a DC sweep of each channel's input"
    return "\n".join([
        f"{title}, written by benches/trip_deck.py",
        SHUNT,
        ".include ../build/schematics/cmp_block_p.spice",
        ".include ../build/schematics/cmp_block_n.spice",
        "",
        ".subckt shaping_inverter in out vdd",
        "XN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
        ".ends",
        "",
        "VDD vdd 0 {vdd}",
        "VA ina 0 {vdd / 2}",
        "VB inb 0 {vdd / 2}",
        "VSELA sela 0 {vdd}",
        "VSELB selb 0 0",
        "",
        "* ladder taps",
        *references,
        "",
        "* trim bits",
        *sources(),
        "",
        instance("p"),
        instance("n"),
        "",
        "* first shaping inverter on each output",
        *inverters,
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        *control,
        "",
        *(drift_lines() if drift else ["* trip points of each channel", *sweeps()]),
        ".endc",
        ".end",
        "",
    ])


def drift_lines():
    # The codes stay as the search found them at the corner's own temperature.
    lines = []
    for name, temperature in DRIFT.items():
        lines += [f"* trip points at {temperature} C", f"option temp = {temperature}", *sweeps(f"_{name}")]
    return lines


def main():
    here = Path(__file__).parent
    (here / "cmp_trip.sp").write_text(deck())
    (here / "trip_drift.sp").write_text(deck(drift=True))
    (here / "trip_untrimmed.sp").write_text(deck(search_codes=False))


if __name__ == "__main__":
    main()
