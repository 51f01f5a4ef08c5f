#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.plan import CENTRE_WINDOW, FIN, TM  # noqa: E402
from measure.ring import COLUMNS, PHASES, PORTS, solve  # noqa: E402
from measure.runs import available, decibels, delivered, phasor, read  # noqa: E402
from measure.wakeup import COLUMNS as WAKE_COLUMNS, window_figures  # noqa: E402

SIZE = (6.0, 3.4)


def rows(path):
    if not Path(path).is_file():
        sys.exit(f"plots: no {path}; run its make target first")
    return [line.split(",") for line in Path(path).read_text().splitlines() if line]


def save(figure, name, out):
    figure.tight_layout()
    figure.savefig(Path(out) / name, dpi=100)
    plt.close(figure)


def band(records, ring, out):
    data = rows(Path(records) / "band.csv")
    tone = np.array([float(row[0]) for row in data]) / 1e9
    loss = np.array([float(row[1]) for row in data])
    isolation = np.array([float(row[2]) for row in data])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(tone, loss, "o", label="loss, model")
    axis.plot(tone, isolation, "s", label="isolation, model")
    axis.plot(*zip(*ring), "k^", label="extracted, tt (ring_tx)")
    axis.axvspan(2.40, 2.48, color="0.9")
    axis.axhline(15, color="r", lw=0.8, ls="--")
    axis.axhline(6, color="r", lw=0.8, ls=":")
    axis.set_xlabel("TX tone (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("TX-to-ANT loss and TX-to-RX isolation, typical corner")
    axis.legend(fontsize=8)
    save(figure, "datasheet_band.png", out)


def centre_phasors(folder):
    runs = [read(folder, f"tx_{phase}.dat", COLUMNS).tail(CENTRE_WINDOW) for phase in PHASES]
    full = np.array([phasor(run.time, run.stack(COLUMNS), FIN) for run in runs])
    emfs = full[:, 0] - full[:, 1]
    clock, direct, image, scale = solve(emfs, full)
    return direct, image, available(scale)


def carrier_phase(folder, out):
    direct, image, reference = centre_phasors(folder)
    theta = np.linspace(0, 360, 361)
    rotor = np.exp(1j * np.radians(theta))[:, None]
    figure, axis = plt.subplots(figsize=SIZE)
    for port, label in (("ant", "TX-to-ANT loss"), ("rx", "TX-to-RX isolation")):
        legs = direct[PORTS[port]] * rotor + image[PORTS[port]] / rotor
        axis.plot(theta, -decibels(delivered(legs) / reference), label=label)
    axis.axhline(15, color="r", lw=0.8, ls="--")
    axis.set_xlabel("TX carrier phase (deg)")
    axis.set_ylabel("dB")
    axis.set_xlim(0, 360)
    axis.set_title("2.45 GHz against carrier phase, extracted core, tt")
    axis.legend(fontsize=8)
    save(figure, "datasheet_phase.png", out)


def ring_points(folder):
    direct, image, reference = centre_phasors(folder)
    rotor = np.exp(1j * np.linspace(0, 2 * np.pi, 720, endpoint=False))[:, None]
    points = []
    for port, pick in (("ant", np.min), ("rx", np.max)):
        legs = direct[PORTS[port]] * rotor + image[PORTS[port]] / rotor
        points.append((FIN / 1e9, -decibels(pick(delivered(legs)) / reference)))
    for name, tone in (("tx_e2399.dat", 2.398958333e9), ("tx_e2483.dat", 2.482666667e9)):
        window = 16 * TM if "2399" in name else 25 * TM
        run = read(folder, name, COLUMNS).tail(window)
        values = phasor(run.time, run.stack(COLUMNS), tone)
        scale = available(values[0] - values[1])
        for port in ("ant", "rx"):
            points.append((tone / 1e9, -decibels(delivered(values[PORTS[port]]) / scale)))
    return points


def wakeup(folder, out):
    runs = [read(folder, f"wk_{phase}.dat", WAKE_COLUMNS) for phase in PHASES[:3]]
    loss, isolation = window_figures(runs)
    ends = (np.arange(len(loss)) + 1) * TM * 1e9
    figure, axis = plt.subplots(figsize=SIZE)
    axis.step(ends, loss, where="post", label="loss, worst phase")
    axis.step(ends, isolation, where="post", label="isolation, worst phase")
    axis.axhline(15, color="r", lw=0.8, ls="--")
    run = runs[0]
    high = run.signals["en"].max()
    logic = axis.twinx()
    logic.plot(run.time * 1e9, run.signals["en"] / high, "k", lw=0.8, label="en")
    logic.plot(run.time * 1e9, run.signals["ready"] / high * 0.9, "g", lw=0.8, label="ready")
    logic.set_ylim(-0.1, 3)
    logic.set_yticks([])
    axis.set_ylim(-5, 30)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("dB, over each modulation period")
    axis.set_title("wake-up, transistors with the sequencer, extracted core, tt")
    lines = axis.get_legend_handles_labels()
    more = logic.get_legend_handles_labels()
    axis.legend(lines[0] + more[0], lines[1] + more[1], fontsize=8, loc="lower right")
    save(figure, "datasheet_wakeup.png", out)


def spectrum(records, out):
    data = rows(Path(records) / "spectrum.csv")
    line = np.array([int(row[0]) for row in data])
    ant = np.array([float(row[1]) for row in data])
    rx = np.array([float(row[2]) for row in data])
    frequency = line * FIN / 3 / 1e9
    figure, axis = plt.subplots(figsize=SIZE)
    axis.bar(frequency - 0.08, ant + 80, 0.16, bottom=-80, label="ANT")
    axis.bar(frequency + 0.08, rx + 80, 0.16, bottom=-80, label="RX")
    axis.set_xlabel("frequency (GHz), lines at multiples of fm")
    axis.set_ylabel("dBc against the TX tone")
    axis.set_ylim(-80, 0)
    axis.set_title("lines at ANT and RX, worst carrier phase, model at tt")
    axis.legend(fontsize=8)
    save(figure, "datasheet_spectrum.png", out)


def iip3(sweep, out):
    if not Path(sweep).is_file():
        sys.exit(f"plots: no {sweep}; run make iip3-sweep first")
    lines = Path(sweep).read_text().splitlines()
    header = lines[0].split(",")
    table = {name: np.array([float(line.split(",")[index]) for line in lines[1:]]) for index, name in enumerate(header)}
    level = table["level_dbm"]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(level, table["out_189_dbm"], "^", label="tone at 189, output")
    axis.plot(level, table["out_190_dbm"], "v", label="tone at 190, output")
    axis.plot(level, table["im3_188_dbm"], "s", label="IM3 at 188")
    axis.plot(level, table["im3_191_dbm"], "D", label="IM3 at 191")
    axis.plot(level, np.maximum(table["floor_188_dbm"], table["floor_191_dbm"]), "x", color="0.5",
              label="floor, one tone")

    top = 20.0
    pair = np.flatnonzero(table["pair"] == 1)
    clear = np.flatnonzero(np.minimum(table["im3_188_dbm"] - table["floor_188_dbm"],
                                      table["im3_191_dbm"] - table["floor_191_dbm"]) >= 20)
    if len(pair) or len(clear):
        # with no pair taken, the slopes of 1 and 3 are drawn from the lowest level clear of the floor
        through = pair[-1] if len(pair) else clear[0]
        intercepts = [level[through] + (table[f"out_{tone}_dbm"][through] - table[f"im3_{product}_dbm"][through]) / 2
                      for tone, product in ((189, 188), (190, 191))]
        side = int(np.argmin(intercepts))
        tone, product = ((189, 188), (190, 191))[side]
        intercept = intercepts[side]
        span = np.array([level[0], intercept + 2])
        style = "--" if len(pair) else ":"
        axis.plot(span, table[f"out_{tone}_dbm"][through] + span - level[through], "k" + style, lw=0.8)
        axis.plot(span, table[f"im3_{product}_dbm"][through] + 3 * (span - level[through]), "k" + style, lw=0.8,
                  label=None if len(pair) else f"slopes 1 and 3 from {level[through]:g} dBm, no intercept taken")
        top = max(top, table[f"out_{tone}_dbm"][through] + intercept - level[through] + 10)
        if len(pair):
            axis.axvline(intercept, color="r", lw=0.8, ls=":")
            axis.plot(level[pair], table[f"im3_{product}_dbm"][pair], "o", mfc="none", mec="r", ms=11,
                      label=f"pair taken, IIP3 {intercept:+.1f} dBm")
    axis.set_ylim(min(table["floor_188_dbm"].min(), table["floor_191_dbm"].min()) - 5, top)
    axis.set_xlabel("input level a tone (dBm)")
    axis.set_ylabel("output at ANT (dBm)")
    axis.set_title("two tones TX to ANT, extracted core, tt (make iip3-sweep)")
    axis.legend(fontsize=7)
    save(figure, "datasheet_iip3.png", out)


def main():
    parser = argparse.ArgumentParser(prog="doc/plots.py")
    parser.add_argument("plot", nargs="?", choices=("datasheet", "iip3"), default="datasheet")
    parser.add_argument("--sweep", default=str(ROOT / "build/records/iip3-sweep.csv"))
    parser.add_argument("--records", default=str(ROOT / "build/records"))
    parser.add_argument("--runs", default=str(ROOT / "build/signoff/plots/spec"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args()
    if options.plot == "iip3":
        iip3(options.sweep, options.out)
        return
    ring = Path(options.runs) / "ring_tx/tt"
    band(options.records, ring_points(ring), options.out)
    carrier_phase(ring, options.out)
    wakeup(Path(options.runs) / "wakeup/tt", options.out)
    spectrum(options.records, options.out)


if __name__ == "__main__":
    main()
