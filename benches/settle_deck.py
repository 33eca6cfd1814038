#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

from search import SHUNT, search, sources, trim_pins

PERIOD = 20e-9
FIRST_HOLD = 20e-9
RAMP = 1e-9
EDGE = 100e-12
MAXIMUM_STEP = 500e-12
FAR_END = 8
LEAD_SAMPLES = 2
CENTRES = [c - 7.5 for c in range(16)]
BRANCHES = {"p": 8, "n": 7}
DATA = "settle.raw"
DECKS = {"cmp_settle.sp": False, "ladder_settle.sp": True}

# ladder node of each reference port, in 32nds of VDD
TAPS = {
    "p": {f"REF{k}": 15 + k for k in range(1, 9)},
    "n": {f"REF{k}": 16 + k for k in range(1, 8)},
}
LADDER_UNITS = 32

# 21.6 kohm in all draws the ladder's whole 0.15 mW at 1.8 V, the least resistance and so the least kick it may have
LADDER_UNIT = 675

# Each shaped output drives one full-adder input of the encoder. The largest input pin of the cell is taken,
# since the encoder does not yet say which input each bit takes.
ENCODER_CELL = "sky130_fd_sc_hd__fa_1"
ENCODER_PINS = ("A", "B", "CIN")
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# The route to the encoder is taken as 100 um of minimum-width met2, about two thirds of the side of a 0.02 mm2
# quantiser, at the 0.078 fF/um that the kit's technology LEF gives over its area and both edges. Coupling to
# neighbouring routes is not in it.
ROUTE = 100 * 0.078e-15


def outputs(block):
    return [f"out{block}{k}" for k in range(1, BRANCHES[block] + 1)]


def shaped(block):
    return [f"bit{block}{k}" for k in range(1, BRANCHES[block] + 1)]


OUTPUTS = outputs("p") + outputs("n")
SHAPED = shaped("p") + shaped("n")


def transition(column):
    """The quantiser transition of a column: block P's output k makes 7+k, block N's makes 8-k."""
    block, number = re.fullmatch(r"[a-z]+([pn])(\d+)", column).groups()
    return 7 + int(number) if block == "p" else 8 - int(number)


def steps():
    """Far end and code centre of each step of one pass, in LSB of Vd."""
    return [(far, centre) for centre in CENTRES for far in (-FAR_END, FAR_END)]


def samples():
    """Vd of every sample in LSB, and the index of each step's stepped sample.

    The second pass starts one sample later, so each step lands on the other channel.
    """
    first_far = steps()[0][0]
    values, stepped = [first_far] * LEAD_SAMPLES, []
    for second_pass in (False, True):
        if second_pass:
            values.append(first_far)
        for far, centre in steps():
            stepped.append(len(values) + 1)
            values += [far, centre, centre, centre]
    return values, stepped


def hold(n):
    return FIRST_HOLD + n * PERIOD


def ns(seconds):
    return f"{seconds * 1e9:.6g}n"


def encoder_pin_capacitance():
    """Largest input capacitance of the encoder cell's pins in the kit's Liberty, in farads."""
    if not os.environ.get("PDK_ROOT"):
        sys.exit("settle_deck: PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / LIBERTY
    text = path.read_text()
    if not re.search(r'capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"pf"\s*\)', text):
        sys.exit(f"settle_deck: {path} does not give capacitance in pF")
    start = text.find(f'cell ("{ENCODER_CELL}")')
    if start < 0:
        sys.exit(f"settle_deck: {path} has no cell {ENCODER_CELL}")
    end = text.find("cell (", start + 1)
    cell = text[start:end if end > 0 else len(text)]
    values = []
    for pin in ENCODER_PINS:
        match = re.search(rf'pin \("{pin}"\) \{{[^}}]*?^\s*capacitance : ([0-9.eE+-]+);', cell, re.M)
        if not match:
            sys.exit(f"settle_deck: {ENCODER_CELL} has no capacitance on pin {pin} in {path}")
        values.append(float(match[1]) * 1e-12)
    return max(values)


def ladder_node(tap):
    return {0: "0", LADDER_UNITS: "vdd"}.get(tap, f"tap{tap}")


def ladder():
    return [f"RL{k} {ladder_node(k - 1)} {ladder_node(k)} {LADDER_UNIT}" for k in range(1, LADDER_UNITS + 1)]


def references(drawn_ladder):
    if not drawn_ladder:
        return [f"* reference ladder of {LADDER_UNITS} equal units", *ladder()]
    taps = sorted({tap for ports in TAPS.values() for tap in ports.values()})
    return ["* drawn reference ladder",
            "XLADDER " + " ".join(ladder_node(tap) for tap in taps) + " vdd 0 ladder"]


def pins(block):
    """Net of each port of a block, in the order of its symbol."""
    nets = {"INA": f"ina{block}", "INB": f"inb{block}", "SELA": "sela", "SELB": "selb"}
    nets |= {port: ladder_node(tap) for port, tap in TAPS[block].items()}
    nets |= {pin.upper(): pin for pin in trim_pins(block)}
    nets |= {f"OUT{k}": output for k, output in enumerate(outputs(block), 1)}
    nets |= {"VDD": "vdd", "VSS": "0"}
    return nets


def instance(block):
    return f"X{block.upper()} " + " ".join(pins(block).values()) + f" cmp_block_{block}"


def inverter(name, output, gate):
    return [f"X{name}N {output} {gate} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
            f"X{name}P {output} {gate} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15"]


def shaping(load):
    # block N's outputs fall as the input rises, so its second inverters give the complements of its thermometer bits
    lines = []
    for output, bit in zip(OUTPUTS, SHAPED):
        first = output.replace("out", "inv")
        lines += inverter(first, first, output)
        lines += inverter(bit, bit, first)
        lines.append(f"C{bit} {bit} 0 {load * 1e15:.4g}f")
    return lines


def channel_source(name, node, values, parity):
    # each channel moves at the start of its tracking period, the hold edge of the other channel
    own = list(range(parity, len(values), 2))
    points = [("0", values[own[0]])]
    for previous, n in zip(own, own[1:]):
        points += [(ns(hold(n - 1)), values[previous]), (ns(hold(n - 1) + RAMP), values[n])]
    cards = [f"{time} {value:g}" for time, value in points]
    lines = [f"{name} {node} 0 dc 0 PWL("]
    for first in range(0, len(cards), 6):
        lines.append("+ " + "  ".join(cards[first:first + 6]))
    lines[-1] += ")"
    return lines


def select(channel):
    high, low = ("vsela", "vselb") if channel == "a" else ("vselb", "vsela")
    other = "vcodeb" if channel == "a" else "vcodea"
    return ["let volts = v(vdd)", f"alter {high} dc = $&volts", f"alter {low} dc = 0", f"alter {other} dc = 0"]


def search_lines():
    """The trim search on the channels' code sources, which hold Vd in LSB.

    With the inputs balanced, Vd of k - 1 LSB puts block P's branch k at its
    tap and Vd of -k LSB block N's branch k, so a sweep from -7 to 7 LSB
    decides every branch once.
    """
    decided = [[] for _ in range(15)]
    for k in range(1, BRANCHES["p"] + 1):
        decided[k - 1 + 7].append(f"p{k}")
    for k in range(1, BRANCHES["n"] + 1):
        decided[7 - k].append(f"n{k}")
    channels = {"a": ("vcodea", select("a")), "b": ("vcodeb", select("b"))}
    outputs = {f"{block}{k}": f"v(out{block}{k})" for block in BRANCHES for k in range(1, BRANCHES[block] + 1)}
    rest = ["alter vcodea dc = 0", "alter vcodeb dc = 0"]
    return search(channels, (("-7", "7", "1"), decided), outputs, rest)


def deck(drawn_ladder=False):
    values, _ = samples()
    stop = hold(len(values))
    select = f"{ns(FIRST_HOLD - EDGE / 2)} {ns(EDGE)} {ns(EDGE)} {ns(PERIOD - EDGE)} {ns(2 * PERIOD)}"
    saved = " ".join(OUTPUTS + SHAPED)
    title = "block settling after full-scale steps"
    cells = ["cmp_block_p", "cmp_block_n"]
    if drawn_ladder:
        title += " on the drawn reference ladder"
        cells.append("ladder")
    return "\n".join([
        f"{title}, written by benches/settle_deck.py",
        SHUNT,
        *[f".include ../build/schematics/{cell}.spice" for cell in cells],
        "",
        "VDD vdd 0 {vdd}",
        "VMID mid 0 {vdd/2}",
        f"VSELA sela 0 dc 0 PULSE(0 {{vdd}} {select})",
        f"VSELB selb 0 dc 0 PULSE({{vdd}} 0 {select})",
        "",
        *references(drawn_ladder),
        "",
        "* trim bits",
        *sources(),
        "",
        "* Vd of each channel in LSB, balanced about VDD/2 at the block inputs",
        *channel_source("VCODEA", "codea", values, 0),
        *channel_source("VCODEB", "codeb", values, 1),
        "EINAP inap mid codea 0 {vdd/32}",
        "EINBP inbp mid codeb 0 {vdd/32}",
        "EINAN inan mid codea 0 {-vdd/32}",
        "EINBN inbn mid codeb 0 {-vdd/32}",
        "",
        instance("p"),
        instance("n"),
        "",
        "* shaping inverters and the encoder's input pin and route",
        *shaping(encoder_pin_capacitance() + ROUTE),
        "",
        f".save {saved} vdd",
        ".control",
        *search_lines(),
        "",
        f"tran 10p {ns(stop)} 0 {ns(MAXIMUM_STEP)}",
        "* a 20 ps grid holds the file to the same 260001 points of doubles at every corner",
        "let lin-tstep = 20p",
        f"linearize {saved}",
        "set filetype=binary",
        f"write {DATA} {saved}",
        ".endc",
        ".end",
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description="Write both settling decks beside this script, or one to a target.")
    parser.add_argument("--ladder", action="store_true", help="the deck fed from the drawn ladder, to the target")
    parser.add_argument("target", nargs="?", type=Path)
    arguments = parser.parse_args()
    if arguments.target:
        arguments.target.write_text(deck(arguments.ladder))
    elif arguments.ladder:
        parser.error("--ladder needs a target")
    else:
        for name, drawn_ladder in DECKS.items():
            Path(__file__).with_name(name).write_text(deck(drawn_ladder))


if __name__ == "__main__":
    main()
