#!/usr/bin/env python3
import os
import sys
from pathlib import Path

from trip import BenchError, errors, supply

RUNS = [(temperature, channel) for temperature in ("cold", "hot") for channel in ("a", "b")]


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = supply()
    worst, where = 0.0, "every output"
    for temperature, channel in RUNS:
        branches, _ = errors(folder / f"trip_{temperature}_{channel}.txt", vdd)
        for name, error in branches.items():
            print(f"{temperature} channel {channel} output {name}: {error:+.4f} LSB", file=sys.stderr)
            if abs(error) > abs(worst):
                worst, where = error, f"{name} on channel {channel} {temperature}"
    print(f"drift_err_lsb = {abs(worst):.4f}")
    print(f"drift_err_signed_lsb = {worst:.4f}")
    print(f"drift: largest error at {where}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
