#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import codes

OUTPUTS = [f"p{k}" for k in range(1, 9)] + [f"n{k}" for k in range(1, 8)]


class BenchError(Exception):
    pass


def tap(output, vdd):
    k = int(output[1:])
    return vdd * ((15 if output[0] == "p" else 16) + k) / 32


def inverter(output):
    return f"i{output}"


def read(path, wanted=None):
    """The named columns of a DC sweep file, the trip bench's own by default."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise BenchError(f"{path} holds no sweep")
    names = rows[0]
    if wanted is None:
        wanted = ["v-sweep"] + [f"v({name})" for name in OUTPUTS] + [f"v({inverter(name)})" for name in OUTPUTS]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise BenchError(f"{path} lacks the columns {' '.join(missing)}")
    columns = {name: [] for name in wanted}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise BenchError(f"{path} line {number} has {len(row)} fields, not {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric")
        if not all(map(math.isfinite, values)):
            raise BenchError(f"{path} line {number} holds a value that is not finite")
        for name in wanted:
            columns[name].append(values[names.index(name)])
    return columns


def crossing(sweep, output, level, rising):
    # A sample exactly on the level belongs to the upper side, so that it counts once.
    above = [value >= level for value in output]
    points = [i for i in range(len(sweep) - 1) if above[i] != above[i + 1]]
    if len(points) != 1:
        raise BenchError(f"{len(points)} crossings of {level:.3f} V")
    i = points[0]
    if above[i + 1] != rising:
        raise BenchError(f"the output {'falls' if rising else 'rises'} as the input rises")
    return sweep[i] + (level - output[i]) * (sweep[i + 1] - sweep[i]) / (output[i + 1] - output[i])


def errors(path, vdd):
    """Signed trip errors in LSB of each branch output and of the inverter on it."""
    columns = read(path)
    lsb = vdd / 16
    branches, inverters = {}, {}
    for name in OUTPUTS:
        for node, rising, result in ((name, True, branches), (inverter(name), False, inverters)):
            try:
                trip = crossing(columns["v-sweep"], columns[f"v({node})"], vdd / 2, rising)
            except BenchError as error:
                raise BenchError(f"{path} output {node}: {error}")
            # a single-ended shift of d moves the differential transition by 2d
            result[name] = 2 * (trip - tap(name, vdd)) / lsb
    return branches, inverters


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise BenchError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        vdd = math.nan
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD is {text!r}, not a voltage")
    return vdd


def main(arguments):
    unknown = [argument for argument in arguments if argument != "--no-codes"]
    if unknown:
        raise BenchError(f"unknown arguments {' '.join(unknown)}; the only one is --no-codes")
    searched = "--no-codes" not in arguments
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = supply()
    found = {channel: errors(folder / f"trip_{channel}.txt", vdd) for channel in ("a", "b")}
    # read the codes before printing, so that a bad file leaves no figure behind
    trim = codes.read(folder / codes.FILE) if searched else None

    worst = 0.0
    for channel, (branches, inverters) in found.items():
        for name, error in branches.items():
            print(f"channel {channel} output {name}: {error:+.4f} LSB", file=sys.stderr)
            if abs(error) > abs(worst):
                worst = error
        for name, error in inverters.items():
            print(f"channel {channel} inverter on {name}: {error:+.4f} LSB", file=sys.stderr)
    print(f"trip_err_lsb = {abs(worst):.4f}")
    print(f"trip_err_signed_lsb = {worst:.4f}")

    # the inverters have no limit of their own, and stay out of the worst above
    for channel, (_, inverters) in found.items():
        for name, error in inverters.items():
            print(f"inverter_{channel}_{name}_lsb = {error:.4f}")

    if searched:
        codes.report(trim)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, codes.BenchError) as error:
        print(f"trip: {error}", file=sys.stderr)
        sys.exit(1)
