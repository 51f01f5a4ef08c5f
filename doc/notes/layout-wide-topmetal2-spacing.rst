Wide TopMetal2 lines too close over long runs
=============================================

The kit's rule TM2.bR (SG13G2 Layout Rules, section 5.25) keeps two TopMetal2 lines 5.0 um apart where one of
them is wider than 5.0 um and they run side by side for more than 50 um. The core broke it in three places: each
quad's b_p and b_n buses, 7 um wide and 2 um apart over 65.7 um, and the tx link along the middle row, 4.9 um
wide and 3.46 um under the right quad's 8 um a_p band over 55.5 um. The kit's KLayout deck runs TM2.bR among its
recommended rules, and signoff runs them, but the deck measures it as a separation between the metal and its own
wide part with shielding on, and reports nothing here. The same separation in KLayout's Python with shielding off
finds the three pairs: the wide part's edges lie on the metal's own, and with shielding on they hide the line that
faces them.

Fix: the b buses run from 2.5 to 8.0 um off the quad's centre line, 5.5 um wide and 5.0 um apart, with their
TopVia2 rows over the same span; the tx link runs 1.6 um lower, 5.06 um under the band, and reaches 3 um into its
lattice line so that it joins the line over its whole width. ``layout/wide_space.py`` measures TM2.bR without
shielding and ``make test`` runs it on the core; on the old core it finds the three pairs and on the present core
none. The narrower buses have fewer TopVia2 cuts, and the wiring in series with each switch path rose from 0.576 to
0.629 ohm to 0.598 to 0.661 ohm (``rf_path`` at ss_hot on each core's resistance extraction). The model's runs
with 0.629 and 0.68 ohm in series with every switch differ by 0.005 dB of loss, so the rise costs under 0.01 dB (note
"The drawn RF core"). Buses kept 7 um wide over their own columns were tried and not kept (the same note).
