import numpy as np

from measure.plan import RIPPLE_BIN, RIPPLE_WINDOW, TM
from measure.runs import (ZERO_EMF, MeasureError, alternate_quarters, available, check_settled, check_window, dbm,
                          delivered, phasor, read)

COLUMNS = ("emf_p", "emf_n", "ant_p", "ant_n")
TONES = (189, 190)
PRODUCTS = (188, 191)


def gain(phasors):
    return {"gain": dbm(delivered(phasors[2:])) - dbm(available(phasors[0] - phasors[1]))}


def iip3(folder):
    run = read(folder, "ip_two.dat", COLUMNS).tail(RIPPLE_WINDOW)
    check_window(run, np.array(TONES) * RIPPLE_BIN, COLUMNS[2:])
    values = run.stack(COLUMNS)
    lines = phasor(run.time, values, np.array(TONES + PRODUCTS) * RIPPLE_BIN)
    emf = lines[:, 0] - lines[:, 1]
    if np.min(np.abs(emf[:2])) < ZERO_EMF:
        raise MeasureError(f"{run.name}: the EMF lacks one of the tones at bins {TONES[0]} and {TONES[1]}")

    # clock lines are removed first. Only the upper tone is compared, because the image of the lower tone
    # (bin 195) does not cancel between alternate quarters.
    periods = values.reshape(round(RIPPLE_WINDOW / TM), -1, len(COLUMNS))
    steady = values - np.tile(periods.mean(axis=0), (len(periods), 1))
    first, second = (gain(part) for part in alternate_quarters(run.time, steady, TONES[1] * RIPPLE_BIN))
    check_settled(run.name, first, second, "alternate quarters")

    sides = []
    for tone, product in ((0, 2), (1, 3)):
        power_in = dbm(available(emf[tone]))
        fundamental = dbm(delivered(lines[tone, 2:]))
        intermodulation = dbm(delivered(lines[product, 2:]))
        sides.append((power_in + (fundamental - intermodulation) / 2, power_in, fundamental - power_in))
    intercept, power_in, tone_gain = min(sides)
    return {"iip3_dbm": intercept, "pin_dbm": power_in, "gain_db": tone_gain}
