import numpy as np

from measure.plan import RIPPLE_BIN, RIPPLE_WINDOW, TM
from measure.runs import (ZERO_EMF, MeasureError, alternate_quarters, available, check_settled, check_window, dbm,
                          delivered, phasor, read)

COLUMNS = ("emf_p", "emf_n", "ant_p", "ant_n")
TONES = (189, 190)
PRODUCTS = (188, 191)
LEVELS = ("ip_low.dat", "ip_high.dat")
ONE_TONE = "ip_one.dat"
LEVEL_STEP_MIN = 6.0
SLOPE = 3.0
SLOPE_TOLERANCE = 0.3


def gain(phasors):
    return {"gain": dbm(delivered(phasors[2:])) - dbm(available(phasors[0] - phasors[1]))}


def lines(folder, name, tones):
    run = read(folder, name, COLUMNS).tail(RIPPLE_WINDOW)
    check_window(run, np.array(tones) * RIPPLE_BIN, COLUMNS[2:])
    values = run.stack(COLUMNS)
    found = phasor(run.time, values, np.array(TONES + PRODUCTS) * RIPPLE_BIN)
    emf = found[:, 0] - found[:, 1]
    if np.min(np.abs(emf[[TONES.index(tone) for tone in tones]])) < ZERO_EMF:
        raise MeasureError(f"{run.name}: the EMF lacks the tone at bin {' or '.join(map(str, tones))}")

    # clock lines are removed first. Only the upper tone is compared, because the image of the lower tone
    # (bin 195) does not cancel between alternate quarters.
    periods = values.reshape(round(RIPPLE_WINDOW / TM), -1, len(COLUMNS))
    steady = values - np.tile(periods.mean(axis=0), (len(periods), 1))
    first, second = (gain(part) for part in alternate_quarters(run.time, steady, TONES[1] * RIPPLE_BIN))
    check_settled(run.name, first, second, "alternate quarters of the window")
    return found


def sides(found):
    emf = found[:, 0] - found[:, 1]
    result = []
    for tone, product in ((0, 2), (1, 3)):
        power_in = dbm(available(emf[tone]))
        fundamental = dbm(delivered(found[tone, 2:]))
        intermodulation = dbm(delivered(found[product, 2:]))
        result.append({"power_in": power_in, "fundamental": fundamental, "intermodulation": intermodulation,
                       "intercept": power_in + (fundamental - intermodulation) / 2})
    return result


def iip3(folder):
    low, high = (sides(lines(folder, name, TONES)) for name in LEVELS)
    alone = lines(folder, ONE_TONE, TONES[1:])

    step = min(upper["power_in"] - lower["power_in"] for lower, upper in zip(low, high))
    if step < LEVEL_STEP_MIN:
        raise MeasureError(f"{LEVELS[1]} drives {step:.2f} dB above {LEVELS[0]}, not {LEVEL_STEP_MIN:g} dB or more")
    slopes = [(upper["intermodulation"] - lower["intermodulation"]) / (upper["power_in"] - lower["power_in"])
              for lower, upper in zip(low, high)]

    # the intercept is read at the higher level; the floor is what the products' bins hold with one tone alone
    worst = min(range(2), key=lambda side: high[side]["intercept"])
    reference = dbm(delivered(alone[1, 2:]))
    figures = {
        "iip3_dbm": high[worst]["intercept"],
        "im3_slope": slopes[worst],
        "pin_dbm": high[worst]["power_in"],
        "gain_db": high[worst]["fundamental"] - high[worst]["power_in"],
        "iip3_low_dbm": min(side["intercept"] for side in low),
        "pin_low_dbm": low[worst]["power_in"],
        **{f"im3_slope_{product}": slope for product, slope in zip(PRODUCTS, slopes)},
        **{f"im3_{product}_dbc": side["intermodulation"] - side["fundamental"] for product, side in zip(PRODUCTS, high)},
        **{f"floor_{product}_dbc": dbm(delivered(alone[index, 2:])) - reference
           for index, product in enumerate(PRODUCTS, start=2)},
    }
    for product, slope in zip(PRODUCTS, slopes):
        if abs(slope - SLOPE) > SLOPE_TOLERANCE:
            raise MeasureError(f"the product at bin {product} rises {slope:.2f} dB a dB of tone between "
                               f"{low[0]['power_in']:.1f} and {high[0]['power_in']:.1f} dBm, not "
                               f"{SLOPE:g} +- {SLOPE_TOLERANCE:g}, so it is not third-order and no intercept is "
                               f"taken", figures)
    return figures
