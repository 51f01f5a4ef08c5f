import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CARRIER = 2.45e9
OMEGA = 2 * np.pi * CARRIER
TM = 3 / CARRIER
STEPS_PER_PERIOD = 480
PINS = ("tx_p", "tx_n", "ant_p", "ant_n", "rx_p", "rx_n", "s1_p", "s1_n", "m_p", "m_n", "s2_p", "s2_n")

# node pairs of each switch as the model numbers them: straight pairs close on I and Q, cross pairs on Ib and Qb
STRAIGHT = ((0, 6), (1, 7), (4, 10), (5, 11))
CROSS = ((0, 7), (1, 6), (4, 11), (5, 10))
SWITCHES = (STRAIGHT[0], STRAIGHT[1], CROSS[0], CROSS[1], STRAIGHT[2], STRAIGHT[3], CROSS[2], CROSS[3])
GATES = ("gi", "gib", "gq", "gqb")

INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)", re.I)
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                     r"cannot open|unable to open|undefined parameter|no such command|no such vector", re.I | re.M)


class ParameterError(Exception):
    pass


def inline(path, root=ROOT):
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines += inline(Path(root) / match[1], root)
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def simulate(folder, lines, name):
    title, *body = lines
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        *body,
    ]) + "\n")
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    failure = FAILURE.search(log.read_text())
    if done.returncode or failure:
        reason = failure[0].strip() if failure else f"exit code {done.returncode}"
        raise ParameterError(f"{name}: {reason}; see {log}")
    return log.read_text()


def table(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise ParameterError(f"{name}: not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ParameterError(f"{name}: unreadable ({error})")
    if not np.all(np.isfinite(data)):
        raise ParameterError(f"{name}: not a number in the data")
    return data


def admittance(folder, state):
    # column j holds the pin currents with pin j driven; ngspice's source current flows into the pin's source
    matrix = np.zeros((len(PINS), len(PINS)), complex)
    for column, pin in enumerate(PINS):
        row = table(folder, f"ac_{state}_{pin}.dat")[0, 1:]
        if row.size != 2 * len(PINS):
            raise ParameterError(f"ac_{state}_{pin}.dat: {row.size} values, not {2 * len(PINS)}")
        matrix[:, column] = -(row[0::2] + 1j * row[1::2])
    return matrix


def core(folder, vdrv):
    # capacitances from both phase states; a switch's own pair from the state that opens it
    on_straight, on_cross = admittance(folder, 1), admittance(folder, 0)
    average = (on_straight.imag + on_cross.imag) / 2 / OMEGA
    average = (average + average.T) / 2
    capacitance = average.copy()
    for pairs, opened in ((STRAIGHT, on_cross), (CROSS, on_straight)):
        for a, b in pairs:
            # the open value stays across a closed switch too, so its ends take the difference to keep their
            # capacitance to ground
            across = (opened.imag[a, b] + opened.imag[b, a]) / 2 / OMEGA
            capacitance[a, b] = capacitance[b, a] = across
            capacitance[a, a] += average[a, b] - across
            capacitance[b, b] += average[a, b] - across

    # conductance against overdrive from the +-1 mV steps at tx_p (quad on Q) and rx_p (quad on I)
    up, down = table(folder, "dc_1_1m.dat"), table(folder, "dc_1_-1m.dat")
    if up.shape != down.shape or up.shape[1] != 7:
        raise ParameterError("dc_1: the two sweeps differ or lack a column")
    common = up[:, 0]
    conductance = -(up[:, 1] - down[:, 1]) / 2e-3
    overdrive = up[:, 3] - common
    order = np.argsort(overdrive)
    overdrive, conductance = overdrive[order], np.clip(conductance[order], 0.0, None)
    step = np.diff(overdrive)
    if np.ptp(step) > 0.05 * step.mean():
        raise ParameterError("dc_1: the overdrive steps are not even; the gate moved with the sweep")
    if overdrive[0] > 0.0 or overdrive[-1] < vdrv:
        raise ParameterError(f"dc_1: overdrive {overdrive[0]:.2f} to {overdrive[-1]:.2f} V misses 0 to {vdrv} V")
    if conductance[-1] <= 0.0:
        raise ParameterError("dc_1: the switch does not conduct")

    # every switch against the one in the table, from the real part at the carrier
    reference = -on_straight.real[STRAIGHT[0]]
    scale = [-(on_straight if pair in STRAIGHT else on_cross).real[pair] / reference for pair in SWITCHES]
    if min(scale) <= 0.0:
        raise ParameterError("a switch shows no conductance in its closed state")
    return {
        "cap": capacitance,
        "conductance": (overdrive[0], step.mean(), conductance),
        "switch_scale": scale,
        "on_ohm": 1 / reference,
    }


def crossings(time, signal, level, rising):
    above = signal >= level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(time, wave, high, rising):
    # an edge's own 10 and 90% crossings lie within a quarter period of its mid-rail crossing; an edge cut by the
    # record's start or end lacks one and is dropped
    middle = crossings(time, wave, high / 2, rising)
    first = crossings(time, wave, (0.1 if rising else 0.9) * high, rising)
    last = crossings(time, wave, (0.9 if rising else 0.1) * high, rising)
    instants, spans = [], []
    for instant in middle:
        before = first[(first < instant) & (first > instant - TM / 4)]
        after = last[(last > instant) & (last < instant + TM / 4)]
        if before.size and after.size:
            instants.append(instant)
            spans.append(after[0] - before[-1])
    return np.array(instants), np.array(spans)


def clocks(folder, vdd):
    data = table(folder, "gates.dat")
    time = data[:, 0]
    waves = dict(zip(GATES, data[:, 1:5].T))
    switched, clk_i, drv_en = data[:, 5], data[:, 6], data[:, 7]

    # the last three periods, referred to I's first rising crossing in them
    start = time[-1] - 3.5 * TM
    high = {gate: np.median(wave[time > start][wave[time > start] > 0.5 * wave.max()]) for gate, wave in waves.items()}
    first_rise = crossings(time, waves["gi"], high["gi"] / 2, True)
    first_rise = first_rise[first_rise > start]
    if first_rise.size == 0:
        raise ParameterError("gates.dat: I never rises in the last periods")
    origin = first_rise[0]
    part = time >= origin
    gates = {}
    for gate, wave in waves.items():
        found = {}
        for label, rising in (("rise", True), ("fall", False)):
            instants, spans = edges(time[part], wave[part], high[gate], rising)
            if instants.size < 2:
                raise ParameterError(f"gates.dat: {gate} has fewer than two whole {label} edges in the last periods")
            # a circular mean, since I's own edges sit either side of the period's end
            found[label] = np.angle(np.mean(np.exp(2j * np.pi * (instants - origin) / TM))) / (2 * np.pi) * TM % TM
            found[label + "_time"] = np.mean(spans) / 0.8
        gates[gate] = (found["rise"], found["fall"], found["rise_time"], found["fall_time"], high[gate])

    # wake-up delays: receiver and divider released at 1 ns, drivers at 10 ns
    clock_rise = crossings(time, clk_i, vdd / 2, True)
    enable = crossings(time, drv_en, vdd / 2, True)
    powered = crossings(time, switched, 0.9 * switched.max(), True)
    if clock_rise.size == 0 or enable.size == 0 or powered.size == 0:
        raise ParameterError("gates.dat: clk_i, drv_en or the drivers' supply never rises")
    return {"gates": gates, "clock_start": clock_rise[0] - 1e-9, "driver_start": powered[0] - enable[0]}


def coil(folder, log):
    matrix = np.zeros((2, 2), complex)
    for column in (0, 1):
        row = table(folder, f"coil_{column + 1}.dat")[0, 1:]
        if row.size != 4:
            raise ParameterError(f"coil_{column + 1}.dat: {row.size} values, not 4")
        matrix[:, column] = -(row[0::2] + 1j * row[1::2])
    impedance = np.linalg.inv(matrix)
    lead = re.findall(r"^lead_c = (\S+)$", log, re.M)
    if len(lead) != 1:
        raise ParameterError("model_coil: lead_c not printed once")
    return {
        "coil": (impedance[0, 0].imag / OMEGA, impedance[1, 1].imag / OMEGA, impedance[0, 1].imag / OMEGA,
                 impedance[0, 0].real, impedance[1, 1].real),
        "lead_cap_end": float(lead[0]),
    }


def measure(folder):
    vdd, vdrv = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDRV"])
    simulate(folder, inline(ROOT / "benches/model_core.sp"), "model_core")
    simulate(folder, inline(ROOT / "benches/model_clock.sp"), "model_clock")
    coil_log = simulate(folder, inline(ROOT / "benches/model_coil.sp"), "model_coil")
    return {**core(folder, vdrv), **clocks(folder, vdd), **coil(folder, coil_log)}


def write(path, found):
    def numbers(values):
        return " ".join(f"{value:.9e}" for value in values)

    start, step, conductance = found["conductance"]
    lines = [
        f"tm {TM:.9e}",
        f"step {TM / STEPS_PER_PERIOD:.9e}",
        "port_ohm 50",
        f"coil {numbers(found['coil'])}",
        f"lead_cap_end {found['lead_cap_end']:.9e}",
        "cap " + "\n    ".join(numbers(row) for row in found["cap"]),
        f"conductance {conductance.size} {start:.9e} {step:.9e}\n    " + numbers(conductance),
        f"switch_scale {numbers(found['switch_scale'])}",
        *[f"gate_{gate[1:]} {numbers(values)}" for gate, values in found["gates"].items()],
        f"clock_start {found['clock_start']:.9e}",
        f"driver_start {found['driver_start']:.9e}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
