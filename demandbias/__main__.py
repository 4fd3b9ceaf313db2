import argparse
import sys

from .build import build
from .kits import KITS, KitError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m demandbias")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="write the netlists, layouts, intent and bench parameters of a kit")
    make.add_argument("--kit", required=True, help=f"one of {', '.join(KITS)}")
    make.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        folder = build(args.kit, args.out)
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"built {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
