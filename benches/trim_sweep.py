#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from search import BITS, load  # noqa: E402
from trip import BenchError, crossing, read, tap  # noqa: E402
from trip_deck import deck as trip  # noqa: E402

# the middle tap's branch and the top tap's branch of each block
SWEPT = ("p1", "p8", "n1", "n7")
COLUMNS = ["v-sweep"] + [f"v({branch})" for branch in SWEPT]

# The sweep files hold no supply, and every corner of the sign-off runs at 1.8 V.
VDD = 1.8


def deck():
    """The trip deck with its search and sweeps replaced by a sweep of every code on channel A."""
    text = trip()
    head = text[:text.index(".control")].replace(
        "after the trim search, a DC sweep of each channel's input, written by benches/trip_deck.py",
        "at every trim code of four branches, written by benches/trim_sweep.py")
    saved = " ".join(f"v({branch})" for branch in SWEPT)
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "op",
             "let volts = v(vdd)", "alter vsela dc = $&volts", "alter vselb dc = 0"]
    lines.append("foreach code " + " ".join(str(code) for code in range(2 ** BITS)))
    body = ["op"]
    for branch in SWEPT:
        body += load(branch, "$code")
    body += ["dc VA 0.7 1.6 5m", f"wrdata code{{$code}}.txt {saved}", "destroy all"]
    lines += [f"  {line}" for line in body] + ["end"]
    return head + "\n".join(lines + [".endc", ".end", ""])


def errors(path, vdd=VDD):
    """Signed trip error in LSB of each swept branch."""
    columns = read(path, COLUMNS)
    found = {}
    for branch in SWEPT:
        try:
            point = crossing(columns["v-sweep"], columns[f"v({branch})"], vdd / 2, True)
        except BenchError as error:
            raise BenchError(f"{path} output {branch}: {error}")
        found[branch] = 2 * (point - tap(branch, vdd)) / (vdd / 16)
    return found


def table(folder):
    """Lines of the table of trip errors at every code, its first line saying how it was made."""
    rows = [errors(Path(folder) / f"code{code}.txt") for code in range(2 ** BITS)]
    lines = [f"trip errors in LSB at {VDD} V of every trim code on channel A, written by "
             "python3 benches/trim_sweep.py --table from a trim_sweep run",
             "code " + " ".join(f"{branch:>8}" for branch in SWEPT)]
    for code, found in enumerate(rows):
        lines.append(f"{code:>4} " + " ".join(f"{found[branch]:+8.4f}" for branch in SWEPT))
    return lines


def main(arguments):
    if arguments[:1] == ["--table"]:
        if len(arguments) != 2:
            raise BenchError("--table takes one folder, that of a trim_sweep run")
        # the whole table is made before any line is printed, so that a bad file leaves none behind
        print("\n".join(table(arguments[1])))
        return
    target = Path(arguments[0]) if arguments else Path(__file__).with_name("trim_sweep.sp")
    target.write_text(deck())


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"trim_sweep: {error}", file=sys.stderr)
        sys.exit(1)
