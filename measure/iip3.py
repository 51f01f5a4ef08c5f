import numpy as np

from measure.plan import RIPPLE_BIN, RIPPLE_WINDOW, TM
from measure.runs import (ZERO_EMF, MeasureError, available, check_settled, check_window, dbm, delivered, phasor,
                          read)

COLUMNS = ("emf_p", "emf_n", "ant_p", "ant_n")
TONES = (189, 190)
PRODUCTS = (188, 191)
LEVELS = ("ip_low.dat", "ip_high.dat")
ONE_TONE = "ip_one.dat"
TWO_TONES = "ip_two.dat"
LEVEL_STEP_MIN = 6.0
SETTLE_SHIFT = 16 * TM
LEVEL_MATCH = 0.5
FLOOR_MARGIN = 20.0
SLOPE = 3.0
SLOPE_TOLERANCE = 0.3


def gain(phasors):
    return {"gain": dbm(delivered(phasors[2:])) - dbm(available(phasors[0] - phasors[1]))}


def lines(folder, name, tones):
    whole = read(folder, name, COLUMNS)
    run = whole.tail(RIPPLE_WINDOW)
    check_window(run, np.array(tones) * RIPPLE_BIN, COLUMNS[2:])
    values = run.stack(COLUMNS)
    found = phasor(run.time, values, np.array(TONES + PRODUCTS) * RIPPLE_BIN)
    emf = found[:, 0] - found[:, 1]
    if np.min(np.abs(emf[[TONES.index(tone) for tone in tones]])) < ZERO_EMF:
        raise MeasureError(f"{run.name}: the EMF lacks the tone at bin {' or '.join(map(str, tones))}")

    # the upper tone's gain is compared with a window 16 Tm earlier. Alternate quarters of one window took in
    # the products of high order at +6 dBm a tone and read 0.1 dB where the gain held to 1e-4 dB.
    earlier = whole.tail(RIPPLE_WINDOW, before=SETTLE_SHIFT)
    first, second = (gain(phasor(part.time, part.stack(COLUMNS), TONES[1] * RIPPLE_BIN)) for part in (earlier, run))
    check_settled(run.name, first, second, "the window and one 16 Tm earlier")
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
    if round(step, 2) < LEVEL_STEP_MIN:
        raise MeasureError(f"{LEVELS[1]} drives {step:.2f} dB above {LEVELS[0]}, not {LEVEL_STEP_MIN:g} dB or more")
    slopes = [(upper["intermodulation"] - lower["intermodulation"]) / (upper["power_in"] - lower["power_in"])
              for lower, upper in zip(low, high)]

    # the intercept is read at the higher level. The floor is what the products' bins hold with one tone alone
    # at the lower level, where the products come nearest to it.
    worst = min(range(2), key=lambda side: high[side]["intercept"])
    reference = dbm(delivered(alone[1, 2:]))
    floors = [dbm(delivered(alone[index, 2:])) for index in (2, 3)]
    figures = {
        "iip3_dbm": high[worst]["intercept"],
        "im3_slope": slopes[worst],
        "pin_dbm": high[worst]["power_in"],
        "gain_db": high[worst]["fundamental"] - high[worst]["power_in"],
        "iip3_low_dbm": min(side["intercept"] for side in low),
        "pin_low_dbm": low[worst]["power_in"],
        **{f"im3_slope_{product}": slope for product, slope in zip(PRODUCTS, slopes)},
        **{f"im3_{product}_dbc": side["intermodulation"] - side["fundamental"] for product, side in zip(PRODUCTS, high)},
        **{f"floor_{product}_dbc": floor - reference for product, floor in zip(PRODUCTS, floors)},
        **{f"floor_margin_{product}_db": side["intermodulation"] - floor
           for product, side, floor in zip(PRODUCTS, low, floors)},
    }
    for product, slope in zip(PRODUCTS, slopes):
        if abs(slope - SLOPE) > SLOPE_TOLERANCE:
            raise MeasureError(f"the product at bin {product} rises {slope:.2f} dB a dB of tone between "
                               f"{low[0]['power_in']:.1f} and {high[0]['power_in']:.1f} dBm, not "
                               f"{SLOPE:g} +- {SLOPE_TOLERANCE:g}, so it is not third-order and no intercept is "
                               f"taken", figures)
    for product, side, floor in zip(PRODUCTS, low, floors):
        if side["intermodulation"] - floor < FLOOR_MARGIN:
            raise MeasureError(f"the product at bin {product} sits {side['intermodulation'] - floor:.1f} dB above the "
                               f"floor at {side['power_in']:.1f} dBm, not {FLOOR_MARGIN:g} dB or more, so no intercept "
                               f"is taken", figures)
    return figures


def level(folder):
    two = sides(lines(folder, TWO_TONES, TONES))
    alone = lines(folder, ONE_TONE, TONES[1:])
    return {"sides": two, "floor": [dbm(delivered(alone[index, 2:])) for index in (2, 3)]}


def level_figures(found):
    figures = {}
    for (tone, product), side, floor in zip(zip(TONES, PRODUCTS), found["sides"], found["floor"]):
        figures[f"pin_{tone}_dbm"] = side["power_in"]
        figures[f"out_{tone}_dbm"] = side["fundamental"]
        figures[f"im3_{product}_dbm"] = side["intermodulation"]
        figures[f"floor_{product}_dbm"] = floor
        figures[f"iip3_{product}_dbm"] = side["intercept"]
    return figures


def iip3_level(folder):
    return level_figures(level(folder))


def match_levels(found, levels):
    matched = {}
    for folder, result in found.items():
        drive = np.mean([side["power_in"] for side in result["sides"]])
        nearest = min(levels, key=lambda nominal: abs(nominal - drive))
        if abs(nearest - drive) > LEVEL_MATCH:
            raise MeasureError(f"{folder}: drives {drive:.2f} dBm a tone, none of the sweep's levels")
        if nearest in matched:
            raise MeasureError(f"{folder} and {matched[nearest][0]} both drive {nearest:g} dBm a tone")
        matched[nearest] = (folder, result)
    return {nominal: result for nominal, (folder, result) in matched.items()}


def im3_slope(lower, upper, side):
    low, high = lower["sides"][side], upper["sides"][side]
    return (high["intermodulation"] - low["intermodulation"]) / (high["power_in"] - low["power_in"])


def qualifies(lower, upper):
    step = min(high["power_in"] - low["power_in"] for low, high in zip(lower["sides"], upper["sides"]))
    if round(step, 2) < LEVEL_STEP_MIN:
        return False
    if any(abs(im3_slope(lower, upper, side) - SLOPE) > SLOPE_TOLERANCE for side in range(2)):
        return False
    return all(result["sides"][side]["intermodulation"] - result["floor"][side] >= FLOOR_MARGIN
               for result in (lower, upper) for side in range(2))


def choose_pair(sweep):
    order = sorted(sweep)
    pairs = [(lower, upper) for j, upper in enumerate(order) for lower in order[:j]
             if qualifies(sweep[lower], sweep[upper])]
    if not pairs:
        return None

    # the lowest qualifying upper level keeps compression out, and the widest span below it steadies the slope
    return min(pairs, key=lambda pair: (pair[1], pair[0]))


def sweep_rows(sweep, pair):
    rows = []
    order = sorted(sweep)
    for index, nominal in enumerate(order):
        result = sweep[nominal]
        row = {"level_dbm": nominal, **level_figures(result)}
        for side, product in enumerate(PRODUCTS):
            row[f"slope_{product}"] = im3_slope(sweep[order[index - 1]], result, side) if index else float("nan")
        row["pair"] = int(pair is not None and nominal in pair)
        rows.append(row)
    return rows


def pair_figures(sweep, pair):
    lower, upper = sweep[pair[0]], sweep[pair[1]]
    worst = min(range(2), key=lambda side: upper["sides"][side]["intercept"])
    return {
        "iip3_dbm": upper["sides"][worst]["intercept"],
        "pin_dbm": upper["sides"][worst]["power_in"],
        "pin_low_dbm": lower["sides"][worst]["power_in"],
        "gain_db": upper["sides"][worst]["fundamental"] - upper["sides"][worst]["power_in"],
        "iip3_low_dbm": min(side["intercept"] for side in lower["sides"]),
        **{f"im3_slope_{product}": im3_slope(lower, upper, side) for side, product in enumerate(PRODUCTS)},
    }


def iip3_sweep(folders, levels):
    if len(levels) < 2 or len(set(levels)) != len(levels):
        raise MeasureError("the sweep needs two or more distinct levels")
    found, failures = {}, []
    for folder in folders:
        try:
            found[folder] = level(folder)
        except MeasureError as error:
            failures.append(str(error))
    sweep = match_levels(found, levels)
    absent = [nominal for nominal in sorted(levels) if nominal not in sweep]
    if absent:
        failures.append(f"no measured run at {', '.join(f'{nominal:g}' for nominal in absent)} dBm a tone")
    pair = choose_pair(sweep)
    if pair is None:
        failures.append(f"no two levels {LEVEL_STEP_MIN:g} dB or more apart have both IM3 slopes within {SLOPE:g} +- "
                        f"{SLOPE_TOLERANCE:g} and both products {FLOOR_MARGIN:g} dB or more above the floor, so no "
                        f"intercept is taken")
    return sweep_rows(sweep, pair), pair and pair_figures(sweep, pair), failures
