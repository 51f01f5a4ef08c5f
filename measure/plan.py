import os

# a clock that tracks the carrier at fin / 1.5 moves every line with it; the benches' own clock is fixed
FIN = float(os.environ.get("DIPRING_CARRIER_HZ", "2.45e9"))
FM = FIN / 3
TM = 1 / FM

CENTRE_WINDOW = 8 * TM

# each edge tone is a whole number of cycles in its window, and so is every mixing product with fm
EDGES = {"2399": (47 * FM / 16, 16 * TM), "2483": (76 * FM / 25, 25 * TM)}

RIPPLE_WINDOW = 64 * TM
RIPPLE_BIN = FM / 64

# ring_tx and ring_rx drive one run through every centre phase and then each edge tone, as benches/inc/steps.inc
# schedules it. The first lead covers the clock chain's start-up, every later one the ring's settling after the
# step, and an edge segment also holds the half window earlier that its settle check reads.
CENTRE_PHASES = ("c000", "c120", "c240", "c180")
FIRST_END = 21 * TM
STEP_LEAD = 2 * TM


def segments():
    ends = {}
    end = FIRST_END
    for phase in CENTRE_PHASES:
        ends[phase] = end
        end += STEP_LEAD + CENTRE_WINDOW
    end = ends[CENTRE_PHASES[-1]]
    for key, (_, window) in EDGES.items():
        end += window / 2 + STEP_LEAD + window
        ends[f"e{key}"] = end
    return ends
