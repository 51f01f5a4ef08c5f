import numpy as np

from measure.plan import CENTRE_WINDOW, EDGES, FIN, FM
from measure.runs import (LEG_OHMS, MeasureError, available, check_settled, check_step, check_steps, check_window, dbm,
                          decibels, delivered, halves, phasor, read, split)

PHASES = ("c000", "c120", "c240")
CHECK_PHASE = ("c180", 180)
THETA = np.linspace(0.0, 2 * np.pi, 7200, endpoint=False)
COLUMNS = ("emf_p", "emf_n", "tx_p", "tx_n", "ant_p", "ant_n", "rx_p", "rx_n")
PORTS = {"tx": [2, 3], "ant": [4, 5], "rx": [6, 7]}
OUTPUTS = COLUMNS[2:]
RESIDUAL_LIMIT_PCT = 10.0
LINE_ORDERS = range(1, 9)
CARRIER_ORDER = 3
COMMON_MODE_OHMS = 25.0


def solve(emfs, outputs):
    scale = np.mean(np.abs(emfs), axis=-1)
    unit = emfs / scale[..., None]
    matrix = np.stack([np.ones_like(unit), unit, unit.conj()], axis=-1)
    try:
        clock, direct, image = np.moveaxis(np.linalg.solve(matrix, outputs), -2, 0)
    except np.linalg.LinAlgError:
        raise MeasureError("the three runs do not determine C, A and B") from None
    return clock, direct, image, scale


def swept(direct, image, clock=None):
    rotor = np.exp(1j * THETA)[:, None]
    legs = direct[..., None, :] * rotor + image[..., None, :] / rotor
    if clock is not None:
        legs = legs + clock[..., None, :]
    return delivered(legs)


def magnitude(legs):
    return np.sqrt(np.sum(np.abs(legs) ** 2, axis=-1))


def centre(phasors, loss_port, isolation_port, drive_port, source_ohms=LEG_OHMS):
    emfs = phasors[:, 0] - phasors[:, 1]
    clock, direct, image, scale = solve(emfs[:3], phasors[:3])
    unit = emfs[3] / scale
    residual = phasors[3] - (clock + direct * unit + image * np.conj(unit))
    reference = available(scale, source_ohms)
    reflection = worst_reflection(direct, image, residual, scale, drive_port)
    taken = source_power(direct[None] * np.exp(1j * THETA)[:, None] + image[None] * np.exp(-1j * THETA)[:, None],
                         drive_port, source_ohms)

    # the fourth phase measures what the model in theta misses; half of it is charged to each leg at the worst
    # phase, against the loss and against the isolation
    rotor = np.exp(1j * THETA)[:, None]
    loss_legs, isolation_legs = (np.abs(direct[PORTS[port]] * rotor + image[PORTS[port]] / rotor)
                                 for port in (loss_port, isolation_port))
    loss_charge, isolation_charge = (np.abs(residual[PORTS[port]]) / 2 for port in (loss_port, isolation_port))
    loss = delivered(loss_legs) / reference
    isolation = delivered(isolation_legs) / reference
    loss_worst = delivered(np.maximum(loss_legs - loss_charge, 0)).min() / reference
    isolation_worst = delivered(isolation_legs + isolation_charge).max() / reference

    worst = {
        "loss": -decibels(loss_worst),
        "isolation": -decibels(isolation_worst),
        "loss_three_runs": -decibels(loss.min()),
        "isolation_three_runs": -decibels(isolation.max()),
        "return": -2 * decibels(reflection),
    }
    details = {
        "loss_best": -decibels(loss.max()),
        "loss_penalty": decibels(loss.min() / loss_worst),
        "isolation_penalty": decibels(isolation_worst / isolation.max()),
        "delivered_min": dbm(taken.min()),
        "delivered_max": dbm(taken.max()),
        "residual": {port: 100 * magnitude(residual[PORTS[port]])
                     / (magnitude(direct[PORTS[port]]) + magnitude(image[PORTS[port]]))
                     for port in (loss_port, isolation_port)},
        "feedthrough_loss_port": dbm(delivered(clock[PORTS[loss_port]])),
        "feedthrough_isolation_port": dbm(delivered(clock[PORTS[isolation_port]])),
    }
    return worst, details


def differential(values, port):
    positive, negative = PORTS[port]
    return values[..., positive] - values[..., negative]


def worst_reflection(direct, image, residual, scale, port):
    # 2v/e - 1 at the driven port with e = scale e^{j theta}; the clock term is no reflection and stays out, and
    # half the fourth run's residual is charged as for the other outputs
    rotor = np.exp(-2j * THETA)
    gamma = 2 * (differential(direct, port) + differential(image, port) * rotor) / scale - 1
    return np.abs(gamma).max() + np.abs(differential(residual, port)) / scale


def source_power(values, port, source_ohms):
    # what the source delivers into the driven port, leg by leg; the emf columns come first
    voltage = values[..., PORTS[port]]
    current = (values[..., :2] - voltage) / source_ohms
    return np.sum(np.real(voltage * np.conj(current)), axis=-1) / 2


def through(phasors, loss_port="ant", isolation_port="rx", drive_port="tx", source_ohms=LEG_OHMS):
    emf = phasors[0] - phasors[1]
    reference = available(emf, source_ohms)
    return {
        "loss": -decibels(delivered(phasors[PORTS[loss_port]]) / reference),
        "isolation": -decibels(delivered(phasors[PORTS[isolation_port]]) / reference),
        "return": -2 * decibels(np.abs(2 * differential(phasors, drive_port) / emf - 1)),
    }


def common(values, port):
    positive, negative = PORTS[port]
    return (values[..., positive] + values[..., negative]) / 2


def lines(runs, ports):
    # every line at k fm is C + A e^{j theta} + B e^{-j theta} in the carrier phase, like the carrier itself;
    # differential power into 100 ohm and common-mode power into the 25 ohm of the legs' terminations
    orders = np.array(LINE_ORDERS)
    values = np.array([phasor(run.time, run.stack(COLUMNS), orders * FM) for run in runs])
    emfs = np.array([phasor(run.time, run.signals["emf_p"] - run.signals["emf_n"], FIN) for run in runs])
    clock, direct, image, scale = solve(emfs[:3], values[:3].reshape(3, -1))
    clock, direct, image = (term.reshape(values.shape[1:]) for term in (clock, direct, image))
    unit = emfs[3] / scale
    residual = values[3] - (clock + direct * unit + image * np.conj(unit))
    rotor = np.exp(1j * THETA)[:, None, None]
    swept_values = clock + direct * rotor + image / rotor

    figures = {}
    for port in ports:
        for mode, part, ohms in (("dm", differential, 2 * LEG_OHMS), ("cm", common, COMMON_MODE_OHMS)):
            peak = np.abs(part(swept_values, port)).max(axis=0) + np.abs(part(residual, port)) / 2
            power = {order: peak[index] ** 2 / (2 * ohms) for index, order in enumerate(orders)
                     if mode == "cm" or order != CARRIER_ORDER}
            figures.update({f"line_{port}_{mode}_{order}fm_dbm": dbm(value) for order, value in power.items()})
            figures[f"line_{port}_{mode}_max_dbm"] = dbm(max(power.values()))
    return figures


def centre_runs(folder, prefix, loss_port, isolation_port, drive_port="tx", source_ohms=LEG_OHMS):
    names = [f"{prefix}_{phase}.dat" for phase in PHASES + CHECK_PHASE[:1]]
    runs = [read(folder, name, COLUMNS).tail(CENTRE_WINDOW) for name in names]
    for run in runs:
        check_window(run, [FIN], OUTPUTS)
    full = np.array([phasor(run.time, run.stack(COLUMNS), FIN) for run in runs])
    emfs = full[:, 0] - full[:, 1]
    check_steps(names[:3], emfs[:3])
    check_step([names[0], names[3]], emfs[[0, 3]], CHECK_PHASE[1])

    parts = [halves(run, COLUMNS, FIN) for run in runs]
    ports = (loss_port, isolation_port, drive_port, source_ohms)
    first, second = (centre(np.array([part[side] for part in parts]), *ports)[0] for side in (0, 1))
    check_settled(f"{prefix}_c*.dat", first, second)
    worst, details = centre(full, *ports)
    return runs, {**worst, **details}


def check_residual(figures, residual):
    for port, value in residual.items():
        if value > RESIDUAL_LIMIT_PCT:
            raise MeasureError(f"the {CHECK_PHASE[1]} deg run differs from the phase model by {value:.1f}% of "
                               f"|A| + |B| at {port}, over the {RESIDUAL_LIMIT_PCT:g}% limit; the worst phase "
                               f"is not known", figures)


def edge_run(folder, key, source_ohms=LEG_OHMS):
    tone, window = EDGES[key]
    name = f"tx_e{key}.dat"
    data = read(folder, name, COLUMNS)
    run = data.tail(window)
    check_window(run, [tone], OUTPUTS)

    # halves of a window this short cannot part the tone from mixing lines a sixteenth of fm away, so the
    # comparison is with a whole window half a window earlier
    earlier = data.tail(window, before=window / 2)
    check_settled(name, *(through(phasor(part.time, part.stack(COLUMNS), tone), source_ohms=source_ohms)
                          for part in (earlier, run)), "the window and the window half its length earlier")
    phasors = phasor(run.time, run.stack(COLUMNS), tone)
    delivered_power = dbm(source_power(phasors, "tx", source_ohms))
    return run, {**through(phasors, source_ohms=source_ohms), "delivered": delivered_power}


def ring(folder, drive, source_ohms=LEG_OHMS, centre_only=False, steps=False):
    if steps:
        split(folder, "rx" if drive == "ant" else "tx", COLUMNS)
    if drive == "ant":
        runs, receive = centre_runs(folder, "rx", "rx", "tx", "ant", source_ohms)
        figures = {
            "loss_db": receive["loss"],
            "iso_ant_tx_db": receive["isolation"],
            "return_ant_db": receive["return"],
            "loss_best_db": receive["loss_best"],
            "loss_penalty_db": receive["loss_penalty"],
            "iso_ant_tx_penalty_db": receive["isolation_penalty"],
            **{f"residual_{port}_pct": value for port, value in receive["residual"].items()},
        }
        check_residual(figures, receive["residual"])
        return figures

    runs, transmit = centre_runs(folder, "tx", "ant", "rx", "tx", source_ohms)
    edges = {} if centre_only else {key: edge_run(folder, key, source_ohms) for key in EDGES}
    peak = max(np.max(np.abs(run.stack(("tx_p", "tx_n")))) for run in runs + [run for run, _ in edges.values()])
    figures = {
        "loss_db": transmit["loss"],
        "iso_db": min([transmit["isolation"]] + [edge["isolation"] for _, edge in edges.values()]),
        "iso_centre_db": transmit["isolation"],
        **{f"iso_{key}_db": edge["isolation"] for key, (_, edge) in edges.items()},
        **{f"loss_{key}_db": edge["loss"] for key, (_, edge) in edges.items()},
        "return_tx_db": transmit["return"],
        **{f"return_tx_{key}_db": edge["return"] for key, (_, edge) in edges.items()},
        "delivered_tx_min_dbm": transmit["delivered_min"],
        "delivered_tx_max_dbm": transmit["delivered_max"],
        **{f"delivered_tx_{key}_dbm": edge["delivered"] for key, (_, edge) in edges.items()},
        "loss_best_db": transmit["loss_best"],
        "loss_penalty_db": transmit["loss_penalty"],
        "iso_penalty_db": transmit["isolation_penalty"],
        **{f"residual_{port}_pct": value for port, value in transmit["residual"].items()},
        "feedthrough_ant_dbm": transmit["feedthrough_loss_port"],
        "feedthrough_rx_dbm": transmit["feedthrough_isolation_port"],
        "vpeak_tx_v": peak,
        **lines(runs, ("ant", "rx")),
    }
    check_residual(figures, transmit["residual"])
    return figures
