import os
import re

import numpy as np

from measure.plan import CENTRE_PHASES, FM, TM, segments

LEG_OHMS = 50.0
SETTLED_DB = 0.05
SECOND_LINE = 0.01
ZERO_EMF = 1e-3
ZERO_OUTPUT = 1e-6


class MeasureError(Exception):
    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = figures or {}


class Run:
    def __init__(self, name, time, signals):
        self.name = name
        self.time = time
        self.signals = signals
        self.step = (time[-1] - time[0]) / (len(time) - 1)

    def tail(self, length, before=0.0):
        count = round(length / self.step)
        skip = round(before / self.step)
        if count + skip > len(self.time):
            raise MeasureError(f"{self.name}: the {(length + before) * 1e9:.2f} ns window is longer than the "
                               f"{(self.time[-1] - self.time[0] + self.step) * 1e9:.2f} ns of data")
        part = slice(len(self.time) - count - skip, len(self.time) - skip)
        return Run(self.name, self.time[part], {key: value[part] for key, value in self.signals.items()})

    def stack(self, columns):
        return np.column_stack([self.signals[column] for column in columns])


def read(folder, name, columns):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise MeasureError(f"{name}: missing in {folder}")
    with open(path) as handle:
        lines = handle.read().splitlines()

    header = [re.sub(r"^v\((.+)\)$", r"\1", word.lower()) for word in lines[0].split()] if lines else []
    if not header or header[0] != "time":
        raise MeasureError(f"{name}: the first line must name the columns, time first")
    absent = [column for column in columns if column not in header]
    if absent:
        raise MeasureError(f"{name}: missing column {', '.join(absent)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{name}: line {number} is not a row of numbers") from None
        if len(words) != len(header):
            raise MeasureError(f"{name}: line {number} has {len(words)} values for {len(header)} columns")
    if len(rows) < 2:
        raise MeasureError(f"{name}: no data rows")
    data = np.array(rows)
    bad = np.nonzero(~np.isfinite(data))
    if len(bad[0]):
        raise MeasureError(f"{name}: NaN or inf in column {header[bad[1][0]]} on line {bad[0][0] + 2}")

    run = Run(name, data[:, 0], {column: data[:, header.index(column)] for column in columns})
    if run.step <= 0 or np.max(np.abs(np.diff(run.time) - run.step)) > 1e-3 * run.step:
        raise MeasureError(f"{name}: the time step is not uniform")
    per_period = TM / run.step
    if per_period < 7.5 or abs(per_period / round(per_period) - 1) > 1e-5:
        raise MeasureError(f"{name}: the time step {run.step:.6e} s is not Tm divided by an integer of 8 or more")
    return run


def write(path, run, columns):
    rows = run.stack(columns)
    np.savetxt(path, np.column_stack([run.time, rows]), fmt="% .10e", header=" ".join(("time",) + tuple(columns)),
               comments="")


def split(folder, prefix, columns):
    # the stepped run ends with the last centre phase or with the last edge tone; any other length means that
    # the deck and the plan disagree
    name = f"{prefix}_steps.dat"
    run = read(folder, name, columns)
    if abs(run.time[0]) > 0.01 * run.step:
        raise MeasureError(f"{name}: the data must start at t = 0")
    ends = segments()
    last = round(run.time[-1] / run.step)
    kept = [segment for segment, end in ends.items() if round(end / run.step) <= last]
    if kept not in (list(CENTRE_PHASES), list(ends)) or round(ends[kept[-1]] / run.step) != last:
        raise MeasureError(f"{name}: ends at {run.time[-1] * 1e9:.3f} ns, not where the last centre phase or the "
                           f"last edge tone ends ({ends[CENTRE_PHASES[-1]] * 1e9:.3f} or "
                           f"{max(ends.values()) * 1e9:.3f} ns)")

    start = 0
    for segment in kept:
        stop = round(ends[segment] / run.step) + 1
        piece = Run(f"{prefix}_{segment}.dat", run.time[start:stop],
                    {column: values[start:stop] for column, values in run.signals.items()})
        write(os.path.join(folder, piece.name), piece, columns)
        start = stop
    return kept


def phasor(time, values, frequency):
    turns = np.exp(-2j * np.pi * np.multiply.outer(frequency, time))
    return 2 * turns @ values / len(time)


def fit(time, values, frequencies):
    # hann weights keep the lines left out of the fit, all far from the tone, from leaking into it
    weight = np.sqrt(np.hanning(len(time) + 1)[:-1])[:, None]
    angle = 2 * np.pi * np.outer(time, frequencies)
    basis = weight * np.hstack([np.cos(angle), np.sin(angle)])
    solution = np.linalg.lstsq(basis, weight * values, rcond=None)[0]
    return solution[: len(frequencies)] - 1j * solution[len(frequencies):]


def mixing_lines(tone, step):
    top = int(np.ceil(5 * tone / FM))
    lines = np.abs(np.add.outer(np.arange(-3, 4) * tone, np.arange(-top, top + 1) * FM)).ravel()
    lines = lines[(np.abs(lines - tone) <= 1.5 * FM) & (lines <= 0.5 / step)]
    return np.unique(np.round(lines))


def halves(run, columns, tone):
    lines = mixing_lines(tone, run.step)
    index = np.argmin(np.abs(lines - tone))
    values = run.stack(columns)
    middle = len(run.time) // 2
    return [fit(run.time[part], values[part], lines)[index] for part in (slice(None, middle), slice(middle, None))]


def alternate_quarters(time, values, frequency):
    parity = (np.arange(len(time)) * 4 // len(time)) % 2
    return [phasor(time[parity == side], values[parity == side], frequency) for side in (0, 1)]


def check_window(run, tones, outputs):
    emf = run.signals["emf_p"] - run.signals["emf_n"]
    drive = np.max(np.abs(phasor(run.time, emf, np.asarray(tones))))
    if drive < ZERO_EMF:
        raise MeasureError(f"{run.name}: the EMF is essentially zero in the window")
    zero = [column for column in outputs if np.max(np.abs(run.signals[column])) < ZERO_OUTPUT * drive]
    if zero:
        raise MeasureError(f"{run.name}: {', '.join(zero)} essentially zero in the window")

    length = len(run.time) * run.step
    spectrum = np.abs(np.fft.rfft(emf))
    expected = np.round(np.asarray(tones) * length).astype(int)
    others = spectrum.copy()
    others[expected] = 0
    worst = np.argmax(others)
    if others[worst] > SECOND_LINE * spectrum[expected].max():
        level = 20 * np.log10(others[worst] / spectrum[expected].max())
        raise MeasureError(f"{run.name}: the EMF holds a second line at {worst / length / 1e9:.4f} GHz, "
                           f"{level:.1f} dB from the tone")


def check_step(names, emfs, expected):
    step = np.degrees(np.angle(emfs[1] / emfs[0])) % 360
    if abs(step - expected) > 1:
        raise MeasureError(f"the EMF phase steps {step:.2f} deg from {names[0]} to {names[1]}, "
                           f"not {expected:g} +- 1 deg")


def check_steps(names, emfs):
    for index in range(len(names) - 1):
        check_step(names[index:index + 2], emfs[index:index + 2], 120)


def check_settled(where, first, second, parts="the halves of the window"):
    for key in first:
        if abs(first[key] - second[key]) > SETTLED_DB:
            raise MeasureError(f"{where}: {key} differs by {abs(first[key] - second[key]):.3f} dB between "
                               f"{parts} ({first[key]:.3f}, {second[key]:.3f}); not settled")


def delivered(legs):
    return np.sum(np.abs(legs) ** 2, axis=-1) / (2 * LEG_OHMS)


def available(emf, source_ohms=LEG_OHMS):
    return np.abs(emf) ** 2 / (8 * 2 * source_ohms)


def decibels(ratio):
    return 10 * np.log10(ratio)


def dbm(power):
    return 10 * np.log10(power / 1e-3)
