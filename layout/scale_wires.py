#!/usr/bin/env python3
import argparse
import re
import sys

RESISTOR = re.compile(r"^(R\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?$", re.I)


class ScaleError(Exception):
    pass


def scale(text, factor):
    if not factor > 0:
        raise ScaleError(f"the factor must be positive, not {factor}")
    lines = []
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if line[:1].upper() == "R":
            match = RESISTOR.match(line)
            if not match or not NUMBER.match(match[4]):
                raise ScaleError(f"line {number}: '{line}' is not a resistor with a plain value in ohms")
            line = f"{match[1]} {match[2]} {match[3]} {float(match[4]) * factor:.6g}"
            count += 1
        lines.append(line)
    if not count:
        raise ScaleError("no wire resistor found: is this Magic's resistance extraction?")
    return "\n".join(lines) + "\n", count


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="scale_wires.py")
    parser.add_argument("extracted")
    parser.add_argument("scaled")
    parser.add_argument("factor", type=float)
    options = parser.parse_args(arguments)
    try:
        with open(options.extracted) as handle:
            text, count = scale(handle.read(), options.factor)
    except (OSError, ScaleError) as error:
        sys.exit(f"scale_wires: {error}")
    with open(options.scaled, "w") as handle:
        handle.write(text)
    print(f"scale_wires: {count} wire resistors times {options.factor:g}")


if __name__ == "__main__":
    main()
