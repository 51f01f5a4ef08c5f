IM3 slope of the intercept bench
================================

``iip3`` read IM3 slopes of 2.18 and 2.44 dB a dB between -10 and -3 dBm a tone at reltol 1e-4 (``signoff sim
signoff/dipring.toml iip3 --corner tt --samples 0 -j 1``, extracted core). Most of those products came from the
step control and not from the circuit: at -12 dBm a tone the one-level deck, then with 15 ns of settling, read -93.8
and -94.9 dBm at bins 188 and 191 with reltol 1e-4, and -101.4 and -105.2 dBm with 1e-5. The one-tone floor did
not show these products. Its own floor came from settling, since the product bins of a 32 Tm window fell
by 17 dB when the window started 12 Tm later.

Both decks now run at reltol 1e-5 and settle for 16 Tm more ahead of the 64 Tm window. In ``make iip3-sweep`` the
floor then sits 19 to 90 dB under the products from -12 to +6 dBm a tone. The products rise 3.2 to 3.7 dB a dB
up to -3 dBm and 4.3 to 6.6 dB a dB above it, so the slope under 3 is gone, and no pair of levels 6 dB apart
holds 3 +- 0.3 on both products. At -12 dBm a tone reltol 1e-6 moved the products by a further 1.0 and 1.7 dB,
downwards, which steepens the lowest slopes. On the present core, with the drivers' enable gate on vdd and the
quads' source buses 5 um apart, the same sweep reads 2.88 to 3.19 dB a dB up to -3 dBm, 20.7 dB or more above the
floor, and takes +30.9 dBm from -12 and -6 dBm a tone (datasheet, Two-tone linearity).

The settling check compared the tone's gain over alternate quarters of the window. At +6 dBm a tone it took in the
products of high order and read 0.10 dB, while the gain of windows moved by up to 16 Tm agreed to 1e-4 dB, so it
now compares the window with one 16 Tm earlier.
