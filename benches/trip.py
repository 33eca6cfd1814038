#!/usr/bin/env python3
import os
import sys
from pathlib import Path

OUTPUTS = [f"p{k}" for k in range(1, 9)] + [f"n{k}" for k in range(1, 8)]


class BenchError(Exception):
    pass


def tap(output, vdd):
    k = int(output[1:])
    return vdd * ((15 if output[0] == "p" else 16) + k) / 32


def read(path):
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise BenchError(f"{path} holds no sweep")
    names = rows[0]
    wanted = ["v-sweep"] + [f"v({name})" for name in OUTPUTS]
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
        for name in wanted:
            columns[name].append(values[names.index(name)])
    return columns


def crossing(sweep, output, level):
    # A sample exactly on the level belongs to the upper side, so that it counts once.
    above = [value >= level for value in output]
    points = [i for i in range(len(sweep) - 1) if above[i] != above[i + 1]]
    if len(points) != 1:
        raise BenchError(f"{len(points)} crossings of {level:.3f} V")
    i = points[0]
    if not above[i + 1]:
        raise BenchError("the output falls as the input rises")
    return sweep[i] + (level - output[i]) * (sweep[i + 1] - sweep[i]) / (output[i + 1] - output[i])


def errors(path, vdd):
    columns = read(path)
    lsb = vdd / 16
    result = {}
    for name in OUTPUTS:
        try:
            trip = crossing(columns["v-sweep"], columns[f"v({name})"], vdd / 2)
        except BenchError as error:
            raise BenchError(f"{path} output {name}: {error}")
        # a single-ended shift of d moves the differential transition by 2d
        result[name] = 2 * (trip - tap(name, vdd)) / lsb
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    worst = (0.0, "")
    for channel in ("a", "b"):
        for name, error in errors(folder / f"trip_{channel}.txt", vdd).items():
            print(f"channel {channel} output {name}: {error:+.4f} LSB", file=sys.stderr)
            if abs(error) > abs(worst[0]):
                worst = (error, f"{channel}{name}")
    print(f"trip_err_lsb = {abs(worst[0]):.4f}")
    print(f"trip_err_signed_lsb = {worst[0]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"trip: {error}", file=sys.stderr)
        sys.exit(1)
