import numpy as np

from measure.plan import CENTRE_WINDOW, EDGE_HIGH, EDGE_LOW, EDGE_WINDOW, FIN
from measure.runs import (MeasureError, available, check_settled, check_steps, check_window, dbm, decibels,
                          delivered, halves, phasor, read)

PHASES = ("c000", "c120", "c240")
THETA = np.linspace(0.0, 2 * np.pi, 7200, endpoint=False)
COLUMNS = ("emf_p", "emf_n", "tx_p", "tx_n", "ant_p", "ant_n", "rx_p", "rx_n")
PORTS = {"tx": [2, 3], "ant": [4, 5], "rx": [6, 7]}
OUTPUTS = COLUMNS[2:]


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


def centre(phasors, loss_port, isolation_port):
    clock, direct, image, scale = solve(phasors[:, 0] - phasors[:, 1], phasors)
    loss = swept(direct[PORTS[loss_port]], image[PORTS[loss_port]]) / available(scale)
    isolation = swept(direct[PORTS[isolation_port]], image[PORTS[isolation_port]]) / available(scale)
    worst = {"loss": -decibels(loss.min()), "isolation": -decibels(isolation.max())}
    details = {
        "loss_best": -decibels(loss.max()),
        "feedthrough_loss_port": dbm(delivered(clock[PORTS[loss_port]])),
        "feedthrough_isolation_port": dbm(delivered(clock[PORTS[isolation_port]])),
    }
    return worst, details


def edge(phasors):
    reference = available(phasors[0] - phasors[1])
    return {
        "loss": -decibels(delivered(phasors[PORTS["ant"]]) / reference),
        "isolation": -decibels(delivered(phasors[PORTS["rx"]]) / reference),
    }


def centre_runs(folder, prefix, loss_port, isolation_port):
    names = [f"{prefix}_{phase}.dat" for phase in PHASES]
    runs = [read(folder, name, COLUMNS).tail(CENTRE_WINDOW) for name in names]
    for run in runs:
        check_window(run, [FIN], OUTPUTS)
    full = np.array([phasor(run.time, run.stack(COLUMNS), FIN) for run in runs])
    check_steps(names, full[:, 0] - full[:, 1])

    parts = [halves(run, COLUMNS, FIN) for run in runs]
    first, second = (centre(np.array([part[side] for part in parts]), loss_port, isolation_port)[0] for side in (0, 1))
    check_settled(f"{prefix}_c*.dat", first, second)
    worst, details = centre(full, loss_port, isolation_port)
    return runs, {**worst, **details}


def edge_run(folder, name, tone):
    run = read(folder, name, COLUMNS).tail(EDGE_WINDOW)
    check_window(run, [tone], OUTPUTS)
    check_settled(name, *(edge(part) for part in halves(run, COLUMNS, tone)))
    return run, edge(phasor(run.time, run.stack(COLUMNS), tone))


def ring(folder, drive):
    if drive == "ant":
        runs, receive = centre_runs(folder, "rx", "rx", "tx")
        return {"loss_db": receive["loss"], "iso_tx_db": receive["isolation"], "loss_best_db": receive["loss_best"]}

    runs, transmit = centre_runs(folder, "tx", "ant", "rx")
    low_run, low = edge_run(folder, "tx_e144.dat", EDGE_LOW)
    high_run, high = edge_run(folder, "tx_e149.dat", EDGE_HIGH)
    peak = max(np.max(np.abs(run.stack(("tx_p", "tx_n")))) for run in runs + [low_run, high_run])
    return {
        "loss_db": transmit["loss"],
        "iso_db": min(transmit["isolation"], low["isolation"], high["isolation"]),
        "iso_centre_db": transmit["isolation"],
        "iso_2400_db": low["isolation"],
        "iso_2483_db": high["isolation"],
        "loss_2400_db": low["loss"],
        "loss_2483_db": high["loss"],
        "loss_best_db": transmit["loss_best"],
        "feedthrough_ant_dbm": transmit["feedthrough_loss_port"],
        "feedthrough_rx_dbm": transmit["feedthrough_isolation_port"],
        "vpeak_tx_v": peak,
    }
