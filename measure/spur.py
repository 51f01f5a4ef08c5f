import numpy as np

from measure.plan import FIN, RIPPLE_BIN, RIPPLE_WINDOW
from measure.ring import PHASES, solve, swept
from measure.runs import (alternate_quarters, available, check_settled, check_steps, check_window, decibels, phasor,
                          read)

COLUMNS = ("emf_p", "emf_n", "ant_p", "ant_n")
CARRIER = 192
# every ripple line up to 8 fm; the switched branch's own lines at multiples of fm are not spurs
SPURS = [k for k in range(1, 8 * 64) if k % 64]


def carrier_loss(phasors):
    clock, direct, image, scale = solve(phasors[:, 0] - phasors[:, 1], phasors[:, 2:])
    return {"loss": -decibels(swept(direct, image).min() / available(scale))}


def spur(folder):
    names = [f"sp_{phase}.dat" for phase in PHASES]
    runs = [read(folder, name, COLUMNS).tail(RIPPLE_WINDOW) for name in names]
    for run in runs:
        check_window(run, [FIN], COLUMNS[2:])
    lines = np.array([phasor(run.time, run.stack(COLUMNS), np.array([CARRIER] + SPURS) * RIPPLE_BIN) for run in runs])
    emfs = lines[:, 0, 0] - lines[:, 0, 1]
    check_steps(names, emfs)

    # the ripple period equals the window, so plain halves see opposite supply levels and alternate quarters do not
    parts = [alternate_quarters(run.time, run.stack(COLUMNS), FIN) for run in runs]
    first, second = (carrier_loss(np.array([part[side] for part in parts])) for side in (0, 1))
    check_settled("sp_c*.dat", first, second, "alternate quarters of the window")

    clock, direct, image, scale = solve(emfs, lines[:, :, 2:].reshape(3, -1))
    shape = (1 + len(SPURS), 2)
    power = swept(direct.reshape(shape), image.reshape(shape), clock.reshape(shape))
    ratio = power[1:] / power[0]
    worst = np.argmax(ratio.max(axis=1))
    return {"spur_dbc": decibels(ratio[worst].max()), "spur_bin": SPURS[worst]}
