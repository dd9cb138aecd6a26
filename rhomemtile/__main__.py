# ==============================================================================
#  __main__.py   command line
# ==============================================================================

import sys

from rhomemtile.build import CELLS, build
from rhomemtile.cli import Parser
from rhomemtile.kits import KITS, KitError


def main(argv=None):
    parser = Parser(prog="rhomemtile")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    build_command = commands.add_parser("build", help="write GDS and netlists of the cells")
    build_command.add_argument("--kit", required=True, help=f"one of {', '.join(sorted(KITS))}")
    build_command.add_argument("--out", default="build")
    build_command.add_argument("--cell", action="append", choices=sorted(CELLS))

    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["build"]:
        build_command.parse_args(argv[1:])
    args = parser.parse_args(argv)
    if args.command == "build":
        try:
            cells = build(args.kit, args.out, args.cell)
        except KitError as error:
            print(f"rhomemtile: {error}", file=sys.stderr)
            return 2
        except OSError as error:
            print(f"rhomemtile: cannot write below '{args.out}': {error.strerror}", file=sys.stderr)
            return 1
        for cell in cells:
            width, height = cell.anchors["size"]
            print(f"{cell.name:22s} {width:6.3f} x {height:6.3f} um  {len(cell.devices)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
