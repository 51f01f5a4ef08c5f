import argparse
import math
import os
import sys

from measure.iip3 import PRODUCTS, TONES, iip3, iip3_level, iip3_sweep
from measure.ring import ring
from measure.runs import MeasureError
from measure.spur import spur
from measure.wakeup import wakeup


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


def levels(text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of levels in dBm: {text}") from None


def table(rows):
    columns = (["level_dbm"] + [f"out_{tone}_dbm" for tone in TONES] + [f"im3_{product}_dbm" for product in PRODUCTS]
               + [f"floor_{product}_dbm" for product in PRODUCTS] + [f"slope_{product}" for product in PRODUCTS]
               + ["pair"])
    lines = [" ".join(f"{column:>14}" for column in columns)]
    for row in rows:
        lines.append(" ".join(f"{row[column]:>14d}" if column == "pair" else f"{row[column]:>14.2f}"
                              for column in columns))
    return columns, lines


def sweep(options):
    rows, figures, failures = iip3_sweep(options.runs, options.levels)
    columns, lines = table(rows)
    print("\n".join(lines))
    if options.csv:
        os.makedirs(os.path.dirname(os.path.abspath(options.csv)), exist_ok=True)
        with open(options.csv, "w") as handle:
            handle.write(",".join(columns) + "\n")
            for row in rows:
                handle.write(",".join(f"{row[column]:.4f}" if column != "pair" else str(row[column])
                                      for column in columns) + "\n")
    if failures:
        raise MeasureError("; ".join(failures), figures)
    return figures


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
    commands.add_parser("iip3-level", parents=[folder])
    sweep_parser = commands.add_parser("iip3-sweep")
    sweep_parser.add_argument("--levels", type=levels, required=True, help="drive levels in dBm a tone")
    sweep_parser.add_argument("--csv", help="table of the levels for the datasheet plot")
    sweep_parser.add_argument("runs", nargs="+", help="run folders of iip3_level, one a level")
    commands.add_parser("wakeup", parents=[folder]).add_argument("--en-ns", type=float, required=True)
    options = parser.parse_args(arguments)

    try:
        if options.command == "iip3-sweep":
            figures = sweep(options)
        elif not options.dir:
            raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
        elif options.command == "ring":
            if options.source_ohms <= 0:
                raise MeasureError("the source resistance must be positive")
            figures = ring(options.dir, options.drive, options.source_ohms, options.centre_only, options.steps)
        elif options.command == "spur":
            figures = spur(options.dir)
        elif options.command == "iip3":
            figures = iip3(options.dir)
        elif options.command == "iip3-level":
            figures = iip3_level(options.dir)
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
