import argparse
import math
import os
import sys

from measure.iip3 import iip3
from measure.ring import ring
from measure.runs import MeasureError
from measure.spur import spur
from measure.wakeup import wakeup


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


def main(arguments=None):
    folder = argparse.ArgumentParser(add_help=False)
    folder.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    commands = parser.add_subparsers(dest="command", required=True)
    ring_parser = commands.add_parser("ring", parents=[folder])
    ring_parser.add_argument("--drive", choices=("tx", "ant"), required=True)
    ring_parser.add_argument("--source-ohms", type=float, default=50.0,
                             help="each leg's source resistance, for the loss and isolation reference (default 50)")
    ring_parser.add_argument("--centre-only", action="store_true", help="TX drive at the carrier alone, no band edges")
    ring_parser.add_argument("--steps", action="store_true",
                             help="cut the one stepped run, tx_steps.dat or rx_steps.dat, into its phases and edges first")
    commands.add_parser("spur", parents=[folder])
    commands.add_parser("iip3", parents=[folder])
    commands.add_parser("wakeup", parents=[folder]).add_argument("--en-ns", type=float, required=True)
    options = parser.parse_args(arguments)

    try:
        if not options.dir:
            raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
        if options.command == "ring":
            if options.source_ohms <= 0:
                raise MeasureError("the source resistance must be positive")
            figures = ring(options.dir, options.drive, options.source_ohms, options.centre_only, options.steps)
        elif options.command == "spur":
            figures = spur(options.dir)
        elif options.command == "iip3":
            figures = iip3(options.dir)
        else:
            figures = wakeup(options.dir, options.en_ns)
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise MeasureError(f"{', '.join(bad)} not finite")
    except MeasureError as error:
        show(error.figures)
        print(f"measure {options.command}: {error}", file=sys.stderr)
        return 1
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
