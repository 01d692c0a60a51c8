# -----------------------------------------------------------------------------
# cli.py    Command line of adcurra
# -----------------------------------------------------------------------------

import argparse
import sys

from . import config as configuration
from .bench import BenchError
from .build import BuildError, PendingError
from .config import ConfigError
from .csm import ModelError
from .devices import DeviceError
from .kit import KitError
from .nldm import FillError
from .ngspice import RunError
from .pool import PoolError, Terminated, stop_on_sigterm
from .report import ReportError
from .solver import SolverError
from .verify import VerifyError
from .waveforms import MeasureError
from .xspice import PlaybackError

# failures that a user can act on; any other is a fault with a traceback
COMMON_ERRORS = (ConfigError, KitError, ModelError, PlaybackError, PoolError, RunError, SolverError, Terminated)
BUILD_ERRORS  = COMMON_ERRORS + (BuildError, FillError, PendingError)
REPORT_ERRORS = COMMON_ERRORS + (BuildError, DeviceError, MeasureError, ReportError)
VERIFY_ERRORS = COMMON_ERRORS + (BuildError, MeasureError, PendingError, VerifyError)
BENCH_ERRORS  = COMMON_ERRORS + (BenchError, MeasureError)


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

    bench = commands.add_parser("bench", help="time a chain of INVx2_R playback subcircuits against kit netlists")
    bench.add_argument("--config", help="build configuration (default: the embedded release)")

    misses = commands.add_parser("misses", help="exclusions and pending rows from a signoff report")
    misses.add_argument("report", help="build/signoff/NAME/report.json")

    args = parser.parse_args(argv)
    stop_on_sigterm()
    if args.command == "lib":
        from .build import build
        return _guarded(lambda: build(configuration.load(args.config), backend=args.backend), BUILD_ERRORS)
    if args.command == "report":
        from . import report as report_module
        return _guarded(lambda: report_module.main(configuration.load(args.config), backend=args.backend),
                        REPORT_ERRORS)
    if args.command == "verify":
        from . import verify
        return _guarded(lambda: verify.main(configuration.load(args.config), backend=args.backend), VERIFY_ERRORS)
    if args.command == "bench":
        from . import bench as bench_module
        return _guarded(lambda: bench_module.main(configuration.load(args.config)), BENCH_ERRORS)
    if args.command == "misses":
        from .misses import main as misses_main
        return misses_main(args.report)
    return 2


def _guarded(command, errors):
    """Exit status of a command; a failure that a user can act on is one line."""
    try:
        return 0 if command() else 1
    except errors as error:
        print(f"adcurra: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
