# -----------------------------------------------------------------------------
# cli.py    Command line of adcurra
# -----------------------------------------------------------------------------

import argparse
import sys

from . import config as configuration
from .config import ConfigError
from .csm import ModelError
from .devices import DeviceError
from .kit import KitError
from .ngspice import RunError
from .report import ReportError
from .solver import SolverError
from .verify import VerifyError
from .waveforms import MeasureError

# failures of the report that a user can act on; any other is a fault with a traceback
REPORT_ERRORS = (ConfigError, DeviceError, KitError, MeasureError, ModelError, ReportError, RunError, SolverError)
VERIFY_ERRORS = (ConfigError, KitError, MeasureError, ModelError, RunError, SolverError, VerifyError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adcurra")
    commands = parser.add_subparsers(dest="command", required=True)

    lib = commands.add_parser("lib", help="build the Liberty libraries of a configuration")
    lib.add_argument("--config", help="build configuration (default: the embedded release)")
    lib.add_argument("--backend", default="loky", choices=("loky", "dask"))

    report = commands.add_parser("report", help="device fits and closed-form times beside INVx2")
    report.add_argument("--config", help="build configuration (default: the embedded release)")
    report.add_argument("--backend", default="loky", choices=("loky", "dask"))

    check = commands.add_parser("verify", help="unseen waveforms, DC points and written tables against ngspice")
    check.add_argument("--config", help="build configuration (default: the embedded release)")
    check.add_argument("--backend", default="loky", choices=("loky", "dask"))

    misses = commands.add_parser("misses", help="exclusions and pending rows from a signoff report")
    misses.add_argument("report", help="build/signoff/NAME/report.json")

    args = parser.parse_args(argv)
    if args.command == "lib":
        from .build import build
        return 0 if build(configuration.load(args.config), backend=args.backend) else 1
    if args.command == "report":
        from . import report as report_module
        try:
            report_module.main(configuration.load(args.config), backend=args.backend)
        except REPORT_ERRORS as error:
            print(f"adcurra: error: {error}", file=sys.stderr)
            return 1
        return 0
    if args.command == "verify":
        from . import verify
        try:
            return 0 if verify.main(configuration.load(args.config), backend=args.backend) else 1
        except VERIFY_ERRORS as error:
            print(f"adcurra: error: {error}", file=sys.stderr)
            return 1
    if args.command == "misses":
        from .misses import main as misses_main
        return misses_main(args.report)
    return 2


if __name__ == "__main__":
    sys.exit(main())
