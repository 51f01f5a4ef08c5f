#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import phases  # noqa: E402

CENTRE_LOOP = "foreach th 000 120 240 180"
EDGE_LOOP = "foreach edge 2399 2483"

# centre phases first, so that a slow machine still leaves the centre figures to measure with --centre-only
RUNS = (("c000", "000", ""), ("c120", "120", ""), ("c240", "240", ""), ("c180", "180", ""), ("e2483", "", "2483"),
        ("e2399", "", "2399"))
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*) = (\S+)\s*$|^\s*(ring_\w+: .*)$", re.M)


def split(lines):
    for loop in (CENTRE_LOOP, EDGE_LOOP):
        count = sum(line.strip() == loop for line in lines)
        if count != 1:
            raise SystemExit(f"ring_runs: '{loop}' found {count} times in the deck, expected once")
    decks = {}
    for name, centre, edge in RUNS:
        decks[name] = [line.replace(CENTRE_LOOP, f"foreach th {centre}".rstrip())
                       .replace(EDGE_LOOP, f"foreach edge {edge}".rstrip()) for line in lines]
    return decks


def compose(template):
    title, *body = phases.inline(template)
    end = max((index for index, line in enumerate(body) if line.strip().lower() == ".end"), default=None)
    if end is None:
        raise SystemExit(f"ring_runs: {template} has no .end line")
    head = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    return {name: head + deck + [".end"] for name, deck in split(body[:end]).items()}


def run(folder, stem, name, lines):
    deck = folder / f"{stem}_{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{stem}_{name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text()
    failure = phases.FAILURE.search(phases.REVERSAL.sub("", text))
    if code or failure:
        reason = failure[0].strip() if failure else f"exit code {code}"
        raise SystemExit(f"ring_runs: {deck.name} failed ({reason}); see {log}")
    figures = [match[0].strip() for match in FIGURE.finditer(text)]
    return usage.ru_utime + usage.ru_stime, figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="ring_runs.py", usage="ring_runs.py [--jobs N] DECK MEASURE-ARGS...")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("deck")
    parser.add_argument("measure", nargs=argparse.REMAINDER)
    options = parser.parse_args(arguments)
    if not options.measure:
        raise SystemExit("ring_runs: no measurement given after the deck")
    if options.jobs < 1:
        raise SystemExit("ring_runs: --jobs must be at least 1")
    folder = Path(os.environ["SIGNOFF_DIR"])
    stem = Path(options.deck).stem
    decks = compose(options.deck)

    with ThreadPoolExecutor(options.jobs) as pool:
        results = dict(zip(decks, pool.map(lambda name: run(folder, stem, name, decks[name]), decks)))

    for name, (cpu, figures) in results.items():
        print("\n".join(figures))
        print(f"cpu_{name}_s = {cpu:.1f}")
    print(f"cpu_s = {sum(cpu for cpu, _ in results.values()):.1f}", flush=True)

    done = subprocess.run([sys.executable, "-m", "measure", *options.measure, "--dir", str(folder)],
                          cwd=phases.ROOT)
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
