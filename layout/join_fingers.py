#!/usr/bin/env python3
import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)
SUMMED = ("w", "as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class JoinError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise JoinError(f"{where}: '{text}' is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise JoinError("a continuation line opens the file")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def device(words, where):
    nodes = [word for word in words[1:] if "=" not in word]
    values = OrderedDict()
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    if len(nodes) != 5:
        raise JoinError(f"{where}: a transistor needs four nodes and a model")
    for key in ("w", "l"):
        if key not in values:
            raise JoinError(f"{where}: no {key}")
    if number(values.get("m", "1"), where) != 1:
        raise JoinError(f"{where}: m other than 1 is not joined")
    return nodes[:4], nodes[4], values


def join(text):
    lines = logical_lines(text)
    opened = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    closed = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(opened) != 1 or len(closed) != 1 or closed[0] < opened[0]:
        raise JoinError("the netlist must hold exactly one .subckt with its .ends")

    groups, order, others = OrderedDict(), [], []
    for index in range(opened[0] + 1, closed[0]):
        line = lines[index]
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if len(words) > 1 and MOS.match([word for word in words if "=" not in word][-1]):
            where = f"line {index + 1}"
            (drain, gate, source, body), model, values = device(words, where)
            if drain == source:
                others.append(line)
                continue
            fixed = tuple((key, value) for key, value in values.items() if key not in SUMMED and key not in ("ng", "m"))
            key = (model.lower(), gate, body, frozenset((drain, source)), fixed)
            if key not in groups:
                groups[key] = {"nodes": (drain, gate, source, body), "model": model, "values": values,
                               "fingers": 0, "sums": dict.fromkeys(SUMMED, 0.0)}
                order.append(("mos", key))
            group = groups[key]
            flipped = drain != group["nodes"][0]
            group["fingers"] += round(number(values.get("ng", "1"), where))
            for name in SUMMED:
                source_name = SWAPPED.get(name, name) if flipped else name
                if source_name in values:
                    group["sums"][name] += number(values[source_name], where)
        else:
            order.append(("line", line))

    body, count = [], 0
    for kind, item in order:
        if kind == "line":
            body.append(item)
            continue
        group = groups[item]
        values = OrderedDict((key, value) for key, value in group["values"].items() if key not in SUMMED + ("ng", "m"))
        parts = [f"XM{count}", *group["nodes"], group["model"], f"w={group['sums']['w']:.6g}", f"ng={group['fingers']}"]
        parts += [f"{name}={group['sums'][name]:.6g}" for name in SUMMED[1:] if name in group["values"]]
        parts += [f"{key}={value}" for key, value in values.items()]
        body.append(" ".join(parts))
        count += 1
    body += others
    head = [line for line in lines[:opened[0]] if line.strip()]
    return "\n".join(head + ["* transistor fingers joined by layout/join_fingers.py", lines[opened[0]]] + body
                     + [lines[closed[0]], ""]), count, sum(group["fingers"] for group in groups.values())


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="join_fingers.py")
    parser.add_argument("source")
    parser.add_argument("target")
    options = parser.parse_args(arguments)
    try:
        with open(options.source) as handle:
            text, devices, fingers = join(handle.read())
    except (OSError, JoinError) as error:
        print(f"join_fingers: {error}", file=sys.stderr)
        return 1
    if not devices:
        print("join_fingers: no transistor found", file=sys.stderr)
        return 1
    with open(options.target, "w") as handle:
        handle.write(text)
    print(f"join_fingers: {fingers} fingers joined into {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
