Mismatch at the slow and fast corners
=====================================

The clock chain's 200 fixed-seed mismatch samples and the circulator's ten were first run at tt alone. The same
runs were repeated at ss_cold and ff_hot, outside CI, on the schematic of the first cut (receiver, divider, the
four drivers and both quads as transistors, before the core was drawn). The spread is the largest minus the
smallest of the four gate crossings, against the 12 ps I/Q timing budget at mean plus three sigma.

.. list-table::
   :header-rows: 1

   * - run
     - spread (ps)
     - mean, sigma (ps)
     - mean + 3 sigma (ps)
     - over 12 ps
     - gate duty cycle (%)
   * - ``make clock-mismatch`` at tt
     - 0.35 to 11.27
     - 4.44, 2.03
     - 10.5
     - 0 of 200
     - 48.96 to 50.29
   * - ``make clock-mismatch-slow`` at ss_cold
     - 0.64 to 14.38
     - 5.50, 2.35
     - 12.55
     - 3 of 200
     - 49.76 to 51.51
   * - ``make clock-mismatch-fast`` at ff_hot
     - 0.48 to 10.63
     - 4.55, 2.26
     - 11.33
     - 0 of 200
     - 48.59 to 49.76

Each phase's crossing moves with a sigma of 2.3 to 2.4 ps at ss_cold and 1.6 to 1.7 ps at ff_hot. At ss_cold the
budget is missed: mean plus three sigma is 0.55 ps over it and three samples of 200 exceed 12 ps. The slower
edges at the cold slow corner turn the same length and threshold mismatch into more time. The budget is the
share of the centre isolation set aside for timing, not a row of the specification, so the miss is listed in
``signoff/pending`` and was not mended. It costs centre isolation that the ten-sample rows do not reach, and the
circulator's isolation at ss_cold (21.4 dB, extracted core) leaves 6.4 dB above the limit.

``make ring-mismatch-fast`` ran ten ``ring_tx`` samples at ff_hot, the corner of the lowest centre isolation. On
the first-cut schematic with the three-phase bench of that cut the centre isolation read 18.80 to 19.15 dB, the
edges 26.9 to 29.1 dB, the loss 3.48 to 3.51 dB and the I-to-Q spacing 303.1 to 310.4 ps. On the extracted core
with the four-phase bench the centre isolation read 18.58 to 19.03 dB.

On the final core (windings of 3.465 nH and the drivers with equal gate edges) ``make ring-mismatch-fast`` read
17.77 to 18.06 dB of centre isolation, the edges 24.1 dB and more, and the loss 3.35 to 3.42 dB. The lowest
sample, 6, was then the datasheet's minimum with mismatch. With the drivers' enable gate on vdd it read 17.85 to
18.13 dB of centre isolation, the edges 24.4 dB and more, and the loss 3.36 to 3.40 dB, and on the present core,
with the quads' source buses 5 um apart, it reads the same to the hundredth of a dB (17.85 to 18.13 dB, edges 24.44
dB and more, loss 3.36 to 3.40 dB); its sample 6 is the datasheet's minimum.
