#!/usr/bin/env python3
import argparse
import re
import sys

CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?$", re.I)


class CapsError(Exception):
    pass


def capacitances(text, nets, ground):
    totals = {net: 0.0 for net in nets}
    grounded = {net: 0.0 for net in nets}
    seen = set()
    for number, line in enumerate(text.splitlines(), start=1):
        if line[:1].upper() != "C":
            continue
        match = CAPACITOR.match(line)
        if not match or not NUMBER.match(match[4]):
            raise CapsError(f"line {number}: '{line}' is not a capacitor with a plain value in farads")
        a, b, value = match[2], match[3], float(match[4])
        seen.update((a, b))
        for net, other in ((a, b), (b, a)):
            if net in totals and other != net:
                totals[net] += value
                if other == ground:
                    grounded[net] += value
    missing = [net for net in nets if net not in seen]
    if missing:
        raise CapsError(f"no capacitor on {', '.join(missing)}")
    return totals, grounded


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="net_caps.py")
    parser.add_argument("extracted")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--ground", default="vss")
    options = parser.parse_args(arguments)
    try:
        with open(options.extracted) as handle:
            totals, grounded = capacitances(handle.read(), options.nets, options.ground)
    except (OSError, CapsError) as error:
        sys.exit(f"net_caps: {error}")
    for net in options.nets:
        print(f"{net}_{options.ground}_ff = {grounded[net] * 1e15:.2f}")
        print(f"{net}_total_ff = {totals[net] * 1e15:.2f}")


if __name__ == "__main__":
    main()
