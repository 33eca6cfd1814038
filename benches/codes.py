#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

from search import BITS, CODES as FILE, MIDDLE, branches

TOP = (1 << BITS) - 1
BRANCHES = branches()
INTEGER = re.compile(r"[+-]?[0-9]+")


class BenchError(Exception):
    pass


def loaded(a, b):
    return (a + b + 1) // 2


def code(path, number, name, text):
    if not INTEGER.fullmatch(text):
        raise BenchError(f"{path} line {number} gives code {name} as {text!r}, not an integer")
    value = int(text)
    if not 0 <= value <= TOP:
        raise BenchError(f"{path} line {number} gives code {name} as {value}, outside 0 to {TOP}")
    return value


def read(path):
    """The codes found on channels a and b and the code loaded, of each branch in the order of BRANCHES."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    found, first = {}, {}
    for number, line in enumerate(lines, start=1):
        if not line.lstrip().startswith("trim"):
            continue
        fields = line.split()
        if len(fields) != 8 or fields[0] != "trim" or fields[2:7:2] != ["a", "b", "loaded"]:
            raise BenchError(f"{path} line {number} does not read trim BRANCH a CODE b CODE loaded CODE")
        branch = fields[1]
        if branch not in BRANCHES:
            raise BenchError(f"{path} line {number} names {branch!r}, not a branch p1 to p8 or n1 to n7")
        if branch in found:
            raise BenchError(f"{path} line {number} gives {branch} again, first given on line {first[branch]}")
        a, b, load = (code(path, number, name, fields[place]) for name, place in (("a", 3), ("b", 5), ("loaded", 7)))
        if load != loaded(a, b):
            raise BenchError(f"{path} line {number} loads {load} on {branch}, not {loaded(a, b)}, "
                             f"the mean of {a} and {b} rounded up")
        found[branch] = {"a": a, "b": b, "loaded": load}
        first[branch] = number
    missing = [branch for branch in BRANCHES if branch not in found]
    if missing:
        raise BenchError(f"{path} lacks the branches {' '.join(missing)}")
    return {branch: found[branch] for branch in BRANCHES}


def margin(found):
    """Least distance of any code from the nearer end of the range, with the branch and channel that set it."""
    return min(((min(value, TOP - value), branch, channel) for branch, codes in found.items()
                for channel, value in codes.items()), key=lambda item: item[0])


def span(found):
    """Largest distance of a code found on either channel from the middle code, with its branch and channel."""
    return max(((abs(codes[channel] - MIDDLE), branch, channel) for branch, codes in found.items()
                for channel in ("a", "b")), key=lambda item: item[0])


def report(found):
    for name, (steps, branch, channel) in (("trim_margin_steps", margin(found)), ("trim_span_steps", span(found))):
        where = "loaded code" if channel == "loaded" else f"channel {channel}"
        print(f"{name} set by {where} of {branch}, code {found[branch][channel]}", file=sys.stderr)
        print(f"{name} = {steps}")


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    report(read(Path(os.environ["SIGNOFF_DIR"]) / FILE))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"codes: {error}", file=sys.stderr)
        sys.exit(1)
