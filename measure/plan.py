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
