import numpy as np

from measure.__main__ import main
from measure.plan import EDGES, FIN, FM, TM
from measure.ring import solve, swept
from measure.runs import delivered

STEP = TM / 16
LEG = 0.4472
AVAILABLE = (2 * LEG) ** 2 / 800

# the TX port reflects -0.1, so that no return loss sits at the floor of the arithmetic
TX = {"tx_p": (0, 0.9 * LEG / 2, 0), "tx_n": (0, -0.9 * LEG / 2, 0)}
ANT = {"ant_p": (0.002, 0.16 * np.exp(0.3j), 0.03 * np.exp(1.1j)),
       "ant_n": (0.001j, -0.15 * np.exp(0.25j), 0.025 * np.exp(-0.4j))}
RX = {"rx_p": (0.0005, 0.02 * np.exp(2j), 0.015 * np.exp(-1j)),
      "rx_n": (0.0003, -0.018 * np.exp(1.9j), 0.02 * np.exp(0.7j))}
EDGE = {"ant_p": 0.36, "ant_n": -0.34j, "rx_p": 0.03, "rx_n": -0.025}


def line(time, frequency, value):
    return np.real(value * np.exp(2j * np.pi * frequency * time))


def periods(count):
    return np.arange(round(count * TM / STEP)) * STEP


def write_run(path, time, signals, vector_names=False):
    names = ["time"] + [f"v({name})" if vector_names else name for name in signals]
    np.savetxt(path, np.column_stack([time] + list(signals.values())), fmt="% .8e", header=" ".join(names),
               comments="")


def edit_run(path, change):
    header = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1)
    change(data, header)
    write_run(path, data[:, 0], {name: data[:, column] for column, name in enumerate(header) if column})


def emf_signals(time, frequency, emf):
    return {"emf_p": line(time, frequency, emf / 2), "emf_n": line(time, frequency, -emf / 2)}


def centre_signals(time, theta, terms, unmodelled=()):
    rotor = np.exp(1j * np.radians(theta))
    signals = emf_signals(time, FIN, 2 * LEG * rotor)
    for column, (clock, direct, image) in terms.items():
        signals[column] = line(time, FIN, clock + direct * rotor + image / rotor)
    for column, order, value in unmodelled:
        signals[column] = signals[column] + line(time, FIN, value * rotor ** order)
    return signals


def edge_signals(time, tone, gains, tx_scale=1.0):
    emf = 2 * LEG * np.exp(0.7j)
    signals = emf_signals(time, tone, emf)
    for column, gain in gains.items():
        # image, clock and second-order lines one or two bins of the window from the tone
        signals[column] = (line(time, tone, gain * emf / 2) + line(time, 6 * FM - tone, 0.2 * gain * np.conj(emf))
                           + line(time, 3 * FM, 0.004) + line(time, 2 * tone - 3 * FM, 0.01 * gain * emf ** 2))
    signals["tx_p"], signals["tx_n"] = tx_scale * signals["emf_p"] / 2, tx_scale * signals["emf_n"] / 2
    return signals


def settle_in(time, signals, lead):
    for column in signals:
        if not column.startswith("emf"):
            signals[column] = np.where(time < lead, 0.5 * signals[column], signals[column])
    return signals


def write_centre(folder, prefix="tx", thetas=(0, 120, 240, 180), terms=None, unmodelled=(), vector_names=False):
    time = periods(12)
    for theta, phase in zip(thetas, ("c000", "c120", "c240", "c180")):
        signals = centre_signals(time, theta, terms or {**TX, **ANT, **RX}, unmodelled)
        write_run(folder / f"{prefix}_{phase}.dat", time, settle_in(time, signals, 4 * TM), vector_names)


def write_edges(folder, low=EDGE, high=EDGE, vector_names=False, tx_scale=0.9):
    for (key, (tone, window)), gains in zip(EDGES.items(), (low, high)):
        time = periods(round(1.5 * window / TM) + 6)
        signals = edge_signals(time, tone, gains, tx_scale)
        write_run(folder / f"tx_e{key}.dat", time, settle_in(time, signals, 6 * TM), vector_names)


def write_ring(folder, **options):
    write_centre(folder, **options)
    write_edges(folder, vector_names=options.get("vector_names", False))


def measure(capsys, folder, *arguments):
    code = main(list(arguments) + ["--dir", str(folder)])
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, output.err


def worst_over_phase(terms):
    direct = np.array([term[1] for term in terms.values()])
    image = np.array([term[2] for term in terms.values()])
    total = np.sum(np.abs(direct) ** 2 + np.abs(image) ** 2)
    cross = 2 * abs(np.sum(direct * np.conj(image)))
    return (total - cross) / 100 / AVAILABLE, (total + cross) / 100 / AVAILABLE


def decibels(ratio):
    return 10 * np.log10(ratio)


def test_exact_solution_with_measured_phases():
    thetas = np.radians([0.0, 120.5, 240.3])
    emfs = 2 * LEG * np.exp(1j * thetas)
    clock = np.array([0.003 - 0.001j, 0.002j])
    direct = np.array([0.15 * np.exp(0.4j), -0.12 * np.exp(0.1j)])
    image = np.array([0.04 * np.exp(-1.2j), 0.07 * np.exp(2.0j)])
    rotor = np.exp(1j * thetas)[:, None]
    outputs = clock + direct * rotor + image / rotor

    solved_clock, solved_direct, solved_image, scale = solve(emfs, outputs)
    assert np.allclose(solved_clock, clock, atol=1e-12)
    assert np.allclose(solved_direct, direct, atol=1e-12)
    assert np.allclose(solved_image, image, atol=1e-12)
    assert np.isclose(scale, 2 * LEG)

    for leg in range(2):
        power = swept(solved_direct[leg:leg + 1], solved_image[leg:leg + 1])
        low = delivered(np.array([abs(direct[leg]) - abs(image[leg])]))
        high = delivered(np.array([abs(direct[leg]) + abs(image[leg])]))
        assert np.isclose(power.min(), low, rtol=1e-6)
        assert np.isclose(power.max(), high, rtol=1e-6)


def test_nominal_phases_would_miss_the_measured_ones():
    thetas = np.radians([0.0, 120.5, 240.3])
    rotor = np.exp(1j * thetas)[:, None]
    outputs = 0.15 * rotor + 0.04 / rotor
    nominal = solve(2 * LEG * np.exp(1j * np.radians([0.0, 120.0, 240.0])), outputs)
    measured = solve(2 * LEG * np.exp(1j * thetas), outputs)
    assert abs(measured[2][0] - 0.04) < 1e-12
    assert abs(nominal[2][0] - 0.04) > 1e-4
