#!/usr/bin/env python3
"""TopMetal2 wide-line spacing (TM2.bR) of a GDS cell.

SG13G2 Layout Rules, section 5.25: two TopMetal2 lines stand at least 5.0 um apart where one of them is wider than
5.0 um and they run side by side for more than 50.0 um; IND regions are not checked. The values are read from the
kit's KLayout DRC rule table. The kit's deck, as installed, measures this rule with shielding on, where the wide
part's edges, lying on the metal's own, hide the line that faces them, so two wide lines facing each other pass;
here the separation is measured without shielding.
Prints each pair's centre and run and exits 1 when there is one.
"""
import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as db

TOPMETAL2 = (134, 0)
IND = (27, 0)
RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class RuleError(Exception):
    pass


def rule(pdk_root):
    path = Path(pdk_root) / RULES
    if not path.is_file():
        raise RuleError(f"no rule table at {path}")
    table = json.loads(path.read_text())["drc_rules"]
    try:
        return {"space": float(table["TM2_bR"]), "width": float(table["TM2_bR_w"]),
                "run": float(table["TM2_bR_cr"])}
    except KeyError as missing:
        raise RuleError(f"{path} has no {missing}") from None


def violations(layout, cell, limits):
    """Edge pairs closer than the space, over a run longer than the limit, with at least one wide line."""
    dbu = layout.dbu
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*TOPMETAL2)))
    metal.merge()
    ind = db.Region(cell.begin_shapes_rec(layout.layer(*IND)))
    half = round(limits["width"] / 2 / dbu)
    wide = (metal - ind).sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(limits["space"] / dbu), False, db.Metrics.Euclidian, None,
                                   round(limits["run"] / dbu) + 1, None, False)
    found = set()
    for pair in pairs.each():
        a, b = pair.first.bbox(), pair.second.bbox()
        if a.height() == 0 and b.height() == 0:
            low, high = max(a.left, b.left), min(a.right, b.right)
            x, y, run = (low + high) / 2, (a.bottom + b.bottom) / 2, high - low
        elif a.width() == 0 and b.width() == 0:
            low, high = max(a.bottom, b.bottom), min(a.top, b.top)
            x, y, run = (a.left + b.left) / 2, (low + high) / 2, high - low
        else:
            centre = pair.bbox().center()
            x, y, run = centre.x, centre.y, min(pair.first.length(), pair.second.length())
        found.add((round(x * dbu, 3), round(y * dbu, 3), round(pair.distance() * dbu, 3), round(run * dbu, 3)))
    return sorted(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="a GDS with one top cell")
    args = parser.parse_args(argv)
    limits = rule(os.environ.get("PDK_ROOT", "/opt/pdk"))
    layout = db.Layout()
    layout.read(args.gds)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise RuleError(f"{args.gds} has {len(tops)} top cells, not one")
    cell = layout.cell(tops[0])
    found = violations(layout, cell, limits)
    for x, y, space, run in found:
        print(f"TM2.bR at ({x:.2f}, {y:.2f}): {space:.2f} um apart over {run:.1f} um, "
              f"under {limits['space']} um beside a line wider than {limits['width']} um")
    print(f"{cell.name}: {len(found)} TM2.bR")
    return 1 if found else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuleError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        sys.exit(2)
