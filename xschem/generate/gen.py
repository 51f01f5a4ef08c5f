#!/usr/bin/env python3
import importlib.util
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
STAMP = "drawn by xschem/generate/gen.py from the size tables in cells.py; edit those and rerun"

spec = importlib.util.spec_from_file_location("cells", HERE / "cells.py")
cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cells)

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def mos_lines(kind, name, x, y, p, nets, label):
    sym = f"sg13g2_pr/sg13_lv_{kind}.sym"
    out = [f"C {{{sym}}} {x} {y} 0 0 {{name={name} l={p['l']} w={p['w']} ng={p['ng']} m=1 "
           f"model=sg13_lv_{kind} spiceprefix=X}}"]
    top, bot = ("d", "s") if kind == "nmos" else ("s", "d")
    pins = {top: (x + 20, y - 30), "g": (x - 20, y), bot: (x + 20, y + 30), "b": (x + 20, y)}
    for pin, (px, py) in pins.items():
        flip = "0 0" if pin == "g" else "0 1"
        out.append(f"C {{lab_pin.sym}} {px} {py} {flip} {{name={label()} lab={nets[pin]}}}")
    return out


def two_pin_lines(sym, name, x, y, attrs, nets, label):
    out = [f"C {{{sym}}} {x} {y} 0 0 {{name={name} {attrs}}}"]
    out.append(f"C {{lab_pin.sym}} {x} {y - 30} 0 1 {{name={label()} lab={nets[0]}}}")
    out.append(f"C {{lab_pin.sym}} {x} {y + 30} 0 1 {{name={label()} lab={nets[1]}}}")
    return out


def write(cell):
    data = cells.CELLS[cell]
    lines = [HEAD.rstrip("\n")]
    count = [0]

    def label():
        count[0] += 1
        return f"l{count[0]}"

    lines.append(f"T {{{STAMP}}} -400 -400 0 0 0.25 0.25 {{}}")
    for i, (line) in enumerate(data.get("notes", [])):
        lines.append(f"T {{{line}}} -20 {-200 + 30 * i - 30 * len(data.get('notes', []))} 0 0 0.3 0.3 {{}}")
    for i, (kind, pin) in enumerate(data["ports"]):
        sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[kind]
        lines.append(f"C {{{sym}}} -400 {-100 + 30 * i} 0 0 {{name=p{i + 1} lab={pin}}}")
    per_row = data.get("per_row", 4)
    for i, dev in enumerate(data["devices"]):
        x = 300 * (i % per_row)
        y = 340 * (i // per_row)
        kind = dev[0]
        if kind in ("nmos", "pmos"):
            _, name, w, l, ng, d, g, s, b, text = dev
            nets = {"d": d, "g": g, "s": s, "b": b}
            lines += mos_lines(kind, name, x, y, {"w": w, "l": l, "ng": ng}, nets, label)
        elif kind == "rppd":
            _, name, w, l, a, b_, body, text = dev
            attrs = f"w={w} l={l} model=rppd body={body} spiceprefix=X b=0 m=1"
            lines += two_pin_lines("sg13g2_pr/rppd.sym", name, x, y, attrs, (a, b_), label)
        elif kind == "cmim":
            _, name, w, l, m, a, b_, text = dev
            attrs = f"model=cap_cmim w={w} l={l} m={m} spiceprefix=X"
            lines += two_pin_lines("sg13g2_pr/cap_cmim.sym", name, x, y, attrs, (a, b_), label)
        else:
            raise SystemExit(f"unknown device {kind}")
        for j, t in enumerate(text.split("\n")):
            lines.append(f"T {{{t}}} {x - 40} {y + 60 + 22 * j} 0 0 0.2 0.2 {{}}")
    (ROOT / "xschem" / f"{cell}.sch").write_text("\n".join(lines) + "\n")


for cell in sys.argv[1:] or cells.CELLS:
    write(cell)
