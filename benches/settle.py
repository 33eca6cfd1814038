#!/usr/bin/env python3
import bisect
import math
import os
import re
import sys
from array import array
from pathlib import Path

from settle_deck import DATA, OUTPUTS, PERIOD, SHAPED, hold, samples, transition

BAND = 0.1
READ_BEFORE_END = 0.2e-9
SLACK = 1e-12
MARKER = b"Binary:\n"


def fail(reason):
    sys.exit(f"settle: {reason}")


def header(path, text):
    """Point count and column names of an ngspice binary raw file's header."""
    lines = text.splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    if fields.get("Flags", "").split() != ["real"]:
        fail(f"{path} does not hold real data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        fail(f"{path} has no variable or point count")
    if "Variables:" not in lines:
        fail(f"{path} lists no variables")
    rows = [line.split() for line in lines[lines.index("Variables:") + 1:]]
    if len(rows) != count or any(len(row) != 3 or row[0] != str(index) for index, row in enumerate(rows)):
        fail(f"{path} lists its variables garbled")
    names = [re.sub(r"^v\((.*)\)$", r"\1", row[1]) for row in rows]
    return points, names


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    content = path.read_bytes()
    if not content:
        fail(f"{path} is empty")
    split = content.find(MARKER)
    if split < 0:
        fail(f"{path} holds no binary data")
    try:
        points, names = header(path, content[:split].decode("ascii"))
    except UnicodeDecodeError:
        fail(f"{path} has a garbled header")

    if not names or names[0] != "time":
        fail(f"{path} does not start with a time column")
    if absent := [name for name in OUTPUTS + SHAPED if name not in names]:
        fail(f"{path} has no column {absent[0]}")
    data = array("d")
    body = content[split + len(MARKER):]
    if len(body) != points * len(names) * data.itemsize:
        fail(f"{path} holds {len(body)} bytes of data where its header gives {points * len(names) * data.itemsize}")
    data.frombytes(body)
    if points == 0:
        fail(f"{path} holds no data")

    times = data[0::len(names)]
    columns = {name: data[names.index(name)::len(names)] for name in OUTPUTS + SHAPED}
    for name, values in [("time", times), *columns.items()]:
        if not all(map(math.isfinite, values)):
            fail(f"{path} column {name} is garbled: not every value is finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        fail(f"{path} column time is garbled: it does not always rise")
    return times, columns


def value_at(times, values, time):
    index = bisect.bisect_left(times, time - SLACK)
    if abs(times[index] - time) <= SLACK:
        return values[index]
    share = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def settling(times, values, start, reference, band):
    """Time from start to the last moment that the output is outside the band around reference."""
    end = start + PERIOD - READ_BEFORE_END
    first = bisect.bisect_right(times, start + SLACK)
    last = bisect.bisect_left(times, end - SLACK)
    points = [(start, value_at(times, values, start))]
    points += [(times[index], values[index]) for index in range(first, last)]
    points.append((end, value_at(times, values, end)))

    deviations = [value - reference for _, value in points]
    if abs(deviations[-1]) > band:
        return end - start
    for index in range(len(points) - 2, -1, -1):
        deviation = deviations[index]
        if abs(deviation) > band:
            edge = band if deviation > 0 else -band
            share = (deviation - edge) / (deviation - deviations[index + 1])
            time = points[index][0] + share * (points[index + 1][0] - points[index][0])
            return time - start
    return 0.0


def slowest(times, columns, names, vdd):
    """Longest settling time over the steps and the named columns, with its step and column."""
    _, stepped = samples()
    worst = (-1.0, 0, "")
    for step, sample in enumerate(stepped, 1):
        end = hold(sample + 1) - READ_BEFORE_END
        reference_time = hold(sample + 3) - READ_BEFORE_END
        for name in names:
            reference = value_at(times, columns[name], reference_time)
            # an output still on the wrong side of VDD/2 at the end of its hold gives a wrong code, not a late one
            if (value_at(times, columns[name], end) > vdd / 2) != (reference > vdd / 2):
                time = PERIOD
            else:
                time = settling(times, columns[name], hold(sample), reference, BAND * vdd)
            if time > worst[0]:
                worst = (time, step, name)
    return worst


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        fail("SIGNOFF_DIR is not set")
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", ""))
    except ValueError:
        fail(f"SIGNOFF_VDD is {os.environ.get('SIGNOFF_VDD', 'not set')!r}, not a voltage")
    times, columns = read(Path(os.environ["SIGNOFF_DIR"]) / DATA)

    values, stepped = samples()
    if times[0] > hold(stepped[0]) or times[-1] < hold(len(values)) - SLACK:
        fail(f"the time axis {times[0] * 1e9:g} ns to {times[-1] * 1e9:g} ns does not cover the steps, "
             f"which end at {hold(len(values)) * 1e9:g} ns")

    branch = slowest(times, columns, OUTPUTS, vdd)
    shaped = slowest(times, columns, SHAPED, vdd)
    if branch[0] <= 0:
        fail("no branch output left its settling band after any step, so the blocks were not stepped")
    if shaped[0] <= 0:
        fail("no shaped output left its settling band after any step, so the inverters did not switch")

    # steps 1 to 32 are held by channel B, 33 to 64 by channel A
    print(f"settle_ns = {branch[0] * 1e9:.3f}")
    print(f"settle_worst_step = {branch[1]}")
    print(f"settle_worst_output = {transition(branch[2])}")
    print(f"shaped_settle_ns = {shaped[0] * 1e9:.3f}")
    print(f"shaped_settle_worst_step = {shaped[1]}")
    print(f"shaped_settle_worst_output = {transition(shaped[2])}")


if __name__ == "__main__":
    main()
