import argparse
import sys
from pathlib import Path

from riolay.catalogue import PRIMITIVES


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m riolay.build",
                                     description="Write the GDS, SPICE and LEF views of the catalogue.")
    parser.add_argument("folder", type=Path, nargs="?", help="folder for NAME.gds, NAME.spice and NAME.lef")
    parser.add_argument("--views", type=Path, help="also copy the SPICE and LEF views here")
    parser.add_argument("--list", action="store_true", help="print the cell names and stop")
    args = parser.parse_args(argv)

    names = [primitive.name for primitive in PRIMITIVES]
    if len(set(names)) != len(names):
        sys.exit("build: two catalogue entries have the same name")
    if args.list:
        print("\n".join(names))
        return 0
    if args.folder is None:
        parser.error("the folder is needed unless --list is given")
    for primitive in PRIMITIVES:
        paths = primitive.write(args.folder)
        if args.views:
            args.views.mkdir(parents=True, exist_ok=True)
            for kind in ("spice", "lef"):
                (args.views / paths[kind].name).write_text(paths[kind].read_text())
        print(f"build: {primitive.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
