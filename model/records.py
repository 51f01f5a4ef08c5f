#!/usr/bin/env python3
import argparse
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.ring import COLUMNS, PORTS, centre_runs, solve, swept  # noqa: E402
from measure.ring import through as ring_through  # noqa: E402
from measure.runs import available, decibels, phasor, read  # noqa: E402

MODEL = ROOT / "build/model/centre"
FM = 2.45e9 / 3
TM = 1 / FM
PHASES = ("000", "120", "240", "180")
SETTLE = 40e-9

# tones on a grid of fm/64 across the band, and the two band-edge tones of ring_tx with their own windows
BAND = [(n * FM / 64, 64) for n in range(187, 198) if n != 192]
EDGES = [(47 * FM / 16, 16), (76 * FM / 25, 25)]


def simulate(folder, params, name, tone_hz=3 * FM, theta=0, periods=9, stop=25e-9, drive="tx"):
    out = Path(folder) / name
    done = subprocess.run([str(MODEL), f"+params={params}", f"+out={out}", f"+theta={theta}",
                           f"+tone_hz={tone_hz!r}", f"+stop={stop!r}", f"+periods={periods}",
                           f"+drive_node={PORTS[drive][0] - 2}"],
                          capture_output=True, text=True)
    if done.returncode or not out.is_file():
        raise SystemExit(f"model: the run for {name} failed\n{done.stdout}{done.stderr}")
    return out


def centre(folder, params, prefix="tx", threads=4):
    drive, ports = ("ant", ("rx", "tx")) if prefix == "rx" else ("tx", ("ant", "rx"))
    with ThreadPoolExecutor(threads) as pool:
        list(pool.map(lambda phase: simulate(folder, params, f"{prefix}_c{phase}.dat", theta=int(phase), drive=drive),
                      PHASES))
    return centre_runs(folder, prefix, *ports, drive)


def through(folder, params, tone_hz, periods, with_return=False):
    name = f"tone_{tone_hz:.0f}.dat"
    simulate(folder, params, name, tone_hz=tone_hz, periods=periods, stop=SETTLE + periods * TM)
    run = read(folder, name, COLUMNS).tail(periods * TM)
    figures = ring_through(phasor(run.time, run.stack(COLUMNS), tone_hz))
    if with_return:
        return figures["loss"], figures["isolation"], figures["return"]
    return figures["loss"], figures["isolation"]


def band(params, folder):
    _, middle = centre(folder, params)
    rows = [(3 * FM, middle["loss"], middle["isolation"], "worst of carrier phase")]
    with ThreadPoolExecutor(4) as pool:
        results = pool.map(lambda tone: through(folder, params, *tone), BAND + EDGES)
    rows += [(tone, *result, f"{periods} Tm window") for (tone, periods), result in zip(BAND + EDGES, results)]
    print("| tone (GHz) | loss (dB) | isolation (dB) | note |")
    print("|---|---|---|---|")
    for tone, loss, isolation, note in sorted(rows):
        print(f"| {tone / 1e9:.4f} | {loss:.2f} | {isolation:.2f} | {note} |")
    return sorted(rows)


def spectrum(params, folder):
    centre(folder, params)
    runs = [read(folder, f"tx_c{phase}.dat", COLUMNS).tail(8 * TM) for phase in PHASES[:3]]
    tone = np.array([phasor(run.time, run.stack(COLUMNS), 3 * FM) for run in runs])
    emfs = tone[:, 0] - tone[:, 1]
    reference = available(np.mean(np.abs(emfs)))
    rows = []
    for harmonic in range(1, 13):
        lines = np.array([phasor(run.time, run.stack(COLUMNS), harmonic * FM) for run in runs])
        clock, direct, image, _ = solve(emfs, lines)
        worst = {port: decibels(swept(direct[PORTS[port]], image[PORTS[port]], clock[PORTS[port]]).max() / reference)
                 for port in ("ant", "rx")}
        rows.append((harmonic, worst["ant"], worst["rx"]))
    print("| line | frequency (GHz) | ANT (dBc) | RX (dBc) |")
    print("|---|---|---|---|")
    for harmonic, ant, rx in rows:
        label = {1: "fin - 2fm", 3: "fin (tone)", 5: "fin + 2fm", 7: "fin + 4fm"}.get(harmonic, f"{harmonic} fm")
        print(f"| {label} | {harmonic * FM / 1e9:.3f} | {ant:.1f} | {rx:.1f} |")
    return rows


def duty(params, folder):
    text = Path(params).read_text().splitlines()
    gates = {line.split()[0]: [float(word) for word in line.split()[1:]] for line in text if line.startswith("gate_")}
    rows = []
    for percent in range(45, 56):
        # each phase and its complement share their edges, as the divider's outputs do
        edited = dict(gates)
        for true, complement in (("gate_i", "gate_ib"), ("gate_q", "gate_qb")):
            rise = gates[true][0]
            fall = (rise + percent / 100 * TM) % TM
            edited[true] = [rise, fall, *gates[true][2:]]
            edited[complement] = [fall, rise, *gates[complement][2:]]
        case = Path(folder) / f"duty_{percent}.params"
        case.write_text("\n".join(f"{line.split()[0]} " + " ".join(f"{value:.9e}" for value in edited[line.split()[0]])
                                  if line.startswith("gate_") else line for line in text) + "\n")
        part = Path(folder) / f"duty_{percent}"
        part.mkdir()
        _, figures = centre(part, case)
        rows.append((percent, figures["loss"], figures["isolation"]))
    print("| duty of I and Q (%) | loss (dB) | isolation (dB) |")
    print("|---|---|---|")
    for percent, loss, isolation in rows:
        print(f"| {percent} | {loss:.2f} | {isolation:.2f} |")
    return rows


# lattice cells as (a_p, a_n, b_p, b_n) in the model's node order; each cross arm joins a_p to b_n and a_n to b_p
CELLS = ((0, 1, 2, 3), (2, 3, 4, 5), (6, 7, 8, 9), (8, 9, 10, 11))
CROSS_STEPS = np.arange(-4, 3) * 0.05e-12
SHUNT_STEPS = np.arange(-2, 3) * 25e-15
WINDING_SCALES = (0.90, 0.95, 1.0, 1.05, 1.10)


def blocks(text):
    # each key with its continuation lines
    found = []
    for line in text.splitlines():
        if line.startswith((" ", "\t")) and found:
            found[-1][1].append(line)
        elif line.strip() and not line.startswith("#"):
            found.append((line.split()[0], [line]))
    return dict(found)


def retuned(params, cross, shunt, winding):
    found = blocks(Path(params).read_text())
    cap = np.array(" ".join(found["cap"]).split()[1:], float).reshape(12, 12)
    for a_p, a_n, b_p, b_n in CELLS:
        for one, other in ((a_p, b_n), (a_n, b_p)):
            cap[one, other] -= cross
            cap[other, one] -= cross
            cap[one, one] += cross
            cap[other, other] += cross
        for node in (a_p, a_n, b_p, b_n):
            cap[node, node] += shunt
    coil = np.array(found["coil"][0].split()[1:], float) * winding
    found["cap"] = ["cap " + "\n    ".join(" ".join(f"{value:.9e}" for value in row) for row in cap)]
    found["coil"] = ["coil " + " ".join(f"{value:.9e}" for value in coil)]
    return "\n".join("\n".join(lines) for lines in found.values()) + "\n"


def match_point(folder, params, cross, shunt, winding):
    case = Path(folder) / "case.params"
    case.write_text(retuned(params, cross, shunt, winding))
    _, transmit = centre(folder, case, threads=1)
    _, receive = centre(folder, case, prefix="rx", threads=1)
    edges = [through(folder, case, *tone, with_return=True) for tone in EDGES]
    return (cross, shunt, winding, transmit["loss"], min([transmit["isolation"]] + [edge[1] for edge in edges]),
            transmit["isolation"], min([transmit["return"]] + [edge[2] for edge in edges]), receive["return"],
            receive["isolation"])


def match(params, folder):
    points = [(cross, shunt, winding) for cross in CROSS_STEPS for shunt in SHUNT_STEPS for winding in WINDING_SCALES]
    parts = [Path(folder) / f"point_{index}" for index in range(len(points))]
    for part in parts:
        part.mkdir()
    with ThreadPoolExecutor(4) as pool:
        rows = list(pool.map(lambda point: match_point(point[0], params, *point[1]), zip(parts, points)))
    nominal = next(row for row in rows if row[0] == 0 and row[1] == 0 and row[2] == 1.0)
    print("| cross (pF) | shunt (fF) | winding | loss (dB) | isolation (dB) | centre isolation (dB) "
          "| TX return (dB) | ANT return (dB) | ANT to TX (dB) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in sorted(rows, key=lambda row: -min(row[6], row[7])):
        if row[4] >= nominal[4] - 1.0 or row is nominal:
            print(f"| {row[0] * 1e12:+.2f} | {row[1] * 1e15:+.0f} | {row[2]:.2f} | {row[3]:.2f} | {row[4]:.2f} "
                  f"| {row[5]:.2f} | {row[6]:.2f} | {row[7]:.2f} | {row[8]:.2f} |")
    return rows


def main():
    parser = argparse.ArgumentParser(prog="model/records.py")
    parser.add_argument("record", choices=("band", "spectrum", "duty", "match"))
    parser.add_argument("--params", default=str(ROOT / "tests/cases/model_tt.params"))
    parser.add_argument("--csv", help="also write the rows here")
    options = parser.parse_args()
    if not MODEL.is_file():
        sys.exit(f"records: {MODEL} is not built; run make model")
    if not Path(options.params).is_file():
        sys.exit(f"records: no parameter file {options.params}")
    with tempfile.TemporaryDirectory() as folder:
        record = {"band": band, "spectrum": spectrum, "duty": duty, "match": match}[options.record]
        rows = record(options.params, folder)
    if options.csv:
        Path(options.csv).parent.mkdir(parents=True, exist_ok=True)
        Path(options.csv).write_text("\n".join(",".join(str(value) for value in row) for row in rows) + "\n")


if __name__ == "__main__":
    main()
