IM3 slope of the intercept bench
================================

``iip3`` read IM3 slopes of 2.18 and 2.44 dB a dB between -10 and -3 dBm a tone at reltol 1e-4 (``signoff sim
signoff/dipring.toml iip3 --corner tt --samples 0 -j 1``, extracted core). Most of those products came from the
step control and not from the circuit: at -12 dBm a tone the one-level deck read -93.8 and -94.9 dBm at bins 188
and 191 with reltol 1e-4, and -101.4 and -105.2 dBm with 1e-5. The one-tone run cannot show such products,
because its envelope is constant. Its own floor came from settling, since the product bins of a 32 Tm window fell
by 17 dB when the window started 12 Tm later.

Both decks now run at reltol 1e-5 and settle for 16 Tm more ahead of the 64 Tm window. In ``make iip3-sweep`` the
floor then sits 19 to 66 dB under the products from -12 to +6 dBm a tone. The products rise 3.2 to 3.7 dB a dB
up to -3 dBm and 5.3 dB a dB or more above it, so the slope under 3 is gone, and no pair of levels 6 dB apart
holds 3 +- 0.3 on both products.
