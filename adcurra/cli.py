# -----------------------------------------------------------------------------
# cli.py    Command line of adcurra
# -----------------------------------------------------------------------------

import argparse
import sys

from . import config as configuration


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adcurra")
    commands = parser.add_subparsers(dest="command", required=True)

    lib = commands.add_parser("lib", help="build the Liberty libraries of a configuration")
    lib.add_argument("--config", help="build configuration (default: the embedded release)")
    lib.add_argument("--backend", default="loky", choices=("loky", "dask"))

    misses = commands.add_parser("misses", help="exclusions and pending rows from a signoff report")
    misses.add_argument("report", help="build/signoff/NAME/report.json")

    args = parser.parse_args(argv)
    if args.command == "lib":
        from .build import build
        return 0 if build(configuration.load(args.config), backend=args.backend) else 1
    if args.command == "misses":
        from .misses import main as misses_main
        return misses_main(args.report)
    return 2


if __name__ == "__main__":
    sys.exit(main())
