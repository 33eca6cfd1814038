import argparse
import sys
from pathlib import Path

from blocks.flash4.cmp_block import FIRST_TAP, CmpBlock
from blocks.flash4.ladder import Ladder
from blocks.flash4.logic import SCHEMATICS, LogicCell
from blocks.flash4.track_hold import TrackHold

LOGIC = ("clock_gen", "tap_select")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blocks.flash4",
                                     description="Write the layouts of the quantiser's cells.")
    parser.add_argument("folder", type=Path, help="folder for NAME.gds, NAME.lef and NAME.groups.json")
    args = parser.parse_args(argv)
    for cell in FIRST_TAP:
        CmpBlock(cell).write(args.folder)
        print(f"build: {cell}")
    Ladder().write(args.folder)
    print("build: ladder")
    TrackHold().write(args.folder)
    print("build: track_hold")
    for cell in LOGIC:
        LogicCell(SCHEMATICS / f"{cell}.toml").write(args.folder)
        print(f"build: {cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
