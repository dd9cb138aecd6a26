# ==============================================================================
#  __main__.py   command line
# ==============================================================================

import argparse
import sys

from rhomemtile.build import CELLS, build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rhomemtile")
    commands = parser.add_subparsers(dest="command", required=True)

    build_command = commands.add_parser("build", help="write GDS and netlists of the cells")
    build_command.add_argument("--kit", required=True)
    build_command.add_argument("--out", default="build")
    build_command.add_argument("--cell", action="append", choices=sorted(CELLS))

    args = parser.parse_args(argv)
    if args.command == "build":
        for cell in build(args.kit, args.out, args.cell):
            width, height = cell.anchors["size"]
            print(f"{cell.name:16s} {width:6.3f} x {height:6.3f} um  {len(cell.devices)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
