#!/usr/bin/env python3
import sys
from pathlib import Path

PERIOD = 20e-9
FIRST_HOLD = 20e-9
RAMP = 1e-9
EDGE = 100e-12
FAR_END = 8
LEAD_SAMPLES = 2
CENTRES = [c - 7.5 for c in range(16)]
OUTPUTS = [f"outp{k}" for k in range(1, 9)] + [f"outn{k}" for k in range(1, 8)]
DATA = "settle.data"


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


def channel_source(name, node, values, parity):
    # each channel moves at the start of its tracking period, the hold edge of the other channel
    own = list(range(parity, len(values), 2))
    points = [("0", values[own[0]])]
    for previous, n in zip(own, own[1:]):
        points += [(ns(hold(n - 1)), values[previous]), (ns(hold(n - 1) + RAMP), values[n])]
    cards = [f"{time} {value:g}" for time, value in points]
    lines = [f"{name} {node} 0 PWL("]
    for first in range(0, len(cards), 6):
        lines.append("+ " + "  ".join(cards[first:first + 6]))
    lines[-1] += ")"
    return lines


def deck():
    values, _ = samples()
    stop = hold(len(values))
    select = f"{ns(FIRST_HOLD - EDGE / 2)} {ns(EDGE)} {ns(EDGE)} {ns(PERIOD - EDGE)} {ns(2 * PERIOD)}"
    references_p = [f"VRP{k} refp{k} 0 {{vdd*{15 + k}/32}}" for k in range(1, 9)]
    references_n = [f"VRN{k} refn{k} 0 {{vdd*{16 + k}/32}}" for k in range(1, 8)]
    loads = []
    for output in OUTPUTS:
        inverter = output.replace("out", "inv")
        loads.append(f"X{inverter}N {inverter} {output} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
        loads.append(f"X{inverter}P {inverter} {output} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15")
    saved = " ".join(OUTPUTS)
    return "\n".join([
        "block settling after full-scale steps, written by benches/settle_deck.py",
        ".include ../build/schematics/cmp_block_p.spice",
        ".include ../build/schematics/cmp_block_n.spice",
        "",
        "VDD vdd 0 {vdd}",
        "VMID mid 0 {vdd/2}",
        f"VSELA sela 0 PULSE(0 {{vdd}} {select})",
        f"VSELB selb 0 PULSE({{vdd}} 0 {select})",
        *references_p,
        *references_n,
        "",
        "* Vd of each channel in LSB, balanced about VDD/2 at the block inputs",
        *channel_source("VCODEA", "codea", values, 0),
        *channel_source("VCODEB", "codeb", values, 1),
        "EINAP inap mid codea 0 {vdd/32}",
        "EINBP inbp mid codeb 0 {vdd/32}",
        "EINAN inan mid codea 0 {-vdd/32}",
        "EINBN inbn mid codeb 0 {-vdd/32}",
        "",
        "XP inap inbp sela selb " + " ".join(f"refp{k}" for k in range(1, 9)) + " "
        + " ".join(OUTPUTS[:8]) + " vdd 0 cmp_block_p",
        "XN inan inbn sela selb " + " ".join(f"refn{k}" for k in range(1, 8)) + " "
        + " ".join(OUTPUTS[8:]) + " vdd 0 cmp_block_n",
        "",
        "* shaping inverter loads",
        *loads,
        "",
        f".save {saved}",
        ".control",
        f"tran 10p {ns(stop)} 0 50p",
        "let lin-tstep = 20p",
        f"linearize {saved}",
        "set wr_singlescale",
        "set wr_vecnames",
        "* six digits resolve 1 ps and 1 uV, and keep the file near 60 MB",
        "set numdgt=6",
        f"wrdata {DATA} {saved}",
        ".endc",
        ".end",
        "",
    ])


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("cmp_settle.sp")
    target.write_text(deck())
