#!/usr/bin/env python3
import bisect
import math
import os
import sys
from pathlib import Path

from settle_deck import DATA, OUTPUTS, PERIOD, hold, samples

BAND = 0.1
READ_BEFORE_END = 0.2e-9
SLACK = 1e-12


def fail(reason):
    sys.exit(f"settle: {reason}")


def transition(output):
    """The quantiser transition that an output makes: block P's OUTj makes 7+j, block N's OUTj makes 8-j."""
    number = int(output[4:])
    return 7 + number if output.startswith("outp") else 8 - number


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    with path.open() as lines:
        names = next(lines, "").split()
        if not names:
            fail(f"{path} is empty")
        if names[0] != "time":
            fail(f"{path} does not start with a time column")
        if absent := [name for name in OUTPUTS if name not in names]:
            fail(f"{path} has no column {absent[0]}")
        times, columns = [], {name: [] for name in OUTPUTS}
        places = {name: names.index(name) for name in OUTPUTS}
        for number, line in enumerate(lines, 2):
            try:
                row = [float(word) for word in line.split()]
            except ValueError:
                row = []
            if len(row) != len(names) or not all(map(math.isfinite, row)) or times and row[0] <= times[-1]:
                fail(f"{path} line {number} is garbled: {line.strip()[:60]!r}")
            times.append(row[0])
            for name, place in places.items():
                columns[name].append(row[place])
    if not times:
        fail(f"{path} holds no data")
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

    worst = (-1.0, 0, "")
    for step, sample in enumerate(stepped, 1):
        end = hold(sample + 1) - READ_BEFORE_END
        reference_time = hold(sample + 3) - READ_BEFORE_END
        for output in OUTPUTS:
            reference = value_at(times, columns[output], reference_time)
            # an output still on the wrong side of VDD/2 at the end of its hold gives a wrong code, not a late one
            if (value_at(times, columns[output], end) > vdd / 2) != (reference > vdd / 2):
                time = PERIOD
            else:
                time = settling(times, columns[output], hold(sample), reference, BAND * vdd)
            if time > worst[0]:
                worst = (time, step, output)

    if worst[0] <= 0:
        fail("no output left its settling band after any step, so the blocks were not stepped")
    # steps 1 to 32 are held by channel B, 33 to 64 by channel A
    print(f"settle_ns = {worst[0] * 1e9:.3f}")
    print(f"settle_worst_step = {worst[1]}")
    print(f"settle_worst_output = {transition(worst[2])}")


if __name__ == "__main__":
    main()
