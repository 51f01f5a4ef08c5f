import numpy as np

from measure.plan import CENTRE_WINDOW, FIN, TM
from measure.ring import PHASES, solve, swept
from measure.runs import SETTLED_DB, MeasureError, available, check_steps, check_window, decibels, phasor, read

COLUMNS = ("emf_p", "emf_n", "ant_p", "ant_n", "rx_p", "rx_n", "en", "ready")
RING = COLUMNS[:6]
ISOLATION_MIN = 15.0
LOSS_BAND = 0.5
REFERENCE_WINDOWS = 4
ENABLE_SLACK = 0.5e-9
LOGIC_HIGH_MIN = 0.5


def rising_edge(run, column, level):
    signal = run.signals[column]
    above = signal >= level
    if above[0]:
        raise MeasureError(f"{run.name}: {column} is high at t = 0")
    if not above.any():
        raise MeasureError(f"{run.name}: {column} never rises")
    first = np.argmax(above)
    if not above[first:].all():
        raise MeasureError(f"{run.name}: {column} falls again after its rise")
    fraction = (level - signal[first - 1]) / (signal[first] - signal[first - 1])
    return run.time[first - 1] + fraction * run.step


def window_figures(runs):
    per_period = {round(TM / run.step) for run in runs}
    if len(per_period) > 1:
        raise MeasureError("the wakeup runs have different time steps")
    per_period = per_period.pop()
    count = min(len(run.time) for run in runs) // per_period

    phasors = []
    for run in runs:
        if abs(run.time[0]) > 0.01 * run.step:
            raise MeasureError(f"{run.name}: the data must start at t = 0")
        size = count * per_period
        turns = np.exp(-2j * np.pi * FIN * run.time[:size]).reshape(count, per_period)
        values = run.stack(RING)[:size].reshape(count, per_period, len(RING))
        phasors.append(2 * np.einsum("kn,knc->kc", turns, values) / per_period)
    phasors = np.stack(phasors, axis=1)

    clock, direct, image, scale = solve(phasors[..., 0] - phasors[..., 1], phasors[..., 2:])
    reference = available(scale)[:, None]
    loss = -decibels(np.min(swept(direct[:, :2], image[:, :2]) / reference, axis=-1))
    isolation = -decibels(np.max(swept(direct[:, 2:], image[:, 2:]) / reference, axis=-1))
    return loss, isolation


def wakeup(folder, enable_ns):
    names = [f"wk_{phase}.dat" for phase in PHASES]
    runs = [read(folder, name, COLUMNS) for name in names]
    tails = [run.tail(CENTRE_WINDOW) for run in runs]
    for tail in tails:
        check_window(tail, [FIN], RING[2:])
    check_steps(names, [phasor(tail.time, tail.signals["emf_p"] - tail.signals["emf_n"], FIN) for tail in tails])

    # settling; a wake-up in the last windows cannot be told from the settled state
    loss, isolation = window_figures(runs)
    ended = "so the run ended before the wake-up could be measured"
    for name, values in (("loss", loss), ("isolation", isolation)):
        reference = values[-REFERENCE_WINDOWS:]
        change = abs(reference[:2].mean() - reference[2:].mean())
        if change > SETTLED_DB:
            raise MeasureError(f"wk_c*.dat: {name} still moves by {change:.3f} dB over the last "
                               f"{REFERENCE_WINDOWS} windows, {ended}")
    settled_loss = loss[-REFERENCE_WINDOWS:].mean()
    good = (isolation >= ISOLATION_MIN) & (np.abs(loss - settled_loss) <= LOSS_BAND)
    failing = np.nonzero(~good)[0]
    first = failing[-1] + 1 if len(failing) else 0
    if first > len(good) - REFERENCE_WINDOWS:
        raise MeasureError(f"the circulator has not settled {REFERENCE_WINDOWS} windows before the data ends "
                           f"({isolation[-1]:.2f} dB isolation and {loss[-1]:.2f} dB loss in the last window), "
                           f"{ended}")

    enable = enable_ns * 1e-9
    settle = (first + 1) * TM - enable
    if settle <= 0:
        raise MeasureError(f"the circulator reads settled {-settle * 1e9:.2f} ns before en rises; check --en-ns")

    # ready
    ready = -np.inf
    for run in runs:
        high = np.max(run.signals["en"])
        if high < LOGIC_HIGH_MIN:
            raise MeasureError(f"{run.name}: en never rises")
        enabled = rising_edge(run, "en", high / 2)
        if abs(enabled - enable) > ENABLE_SLACK:
            raise MeasureError(f"{run.name}: en rises at {enabled * 1e9:.3f} ns, not at {enable_ns:g} ns")
        ready = max(ready, rising_edge(run, "ready", high / 2) - enable)
    if ready < 0:
        raise MeasureError(f"ready rises {-ready * 1e9:.3f} ns before en")

    figures = {
        "settle_ns": settle * 1e9,
        "ready_ns": ready * 1e9,
        "wakeup_ns": max(settle, ready) * 1e9,
        "loss_settled_db": settled_loss,
        "iso_settled_db": isolation[-REFERENCE_WINDOWS:].mean(),
    }
    if ready < settle:
        raise MeasureError(f"ready rises {(settle - ready) * 1e9:.3f} ns before the circulator settles, "
                           f"so a receiver that trusts ready would work without isolation", figures)
    return figures
