Balanced edges at the switch gates
==================================

Each phase drives about 1 pF of switch gates and route. The last stage of ``swdrv`` is a 132 um PMOS and a 31.5 um
NMOS, both at 0.18 um, so that the gates rise and fall in the same 10 to 90% time. A gate with equal edges reaches
mid-rail sooner on its rise than on its fall, because the switch channels take their charge in the upper part of
the swing, so the stage before sets the crossings. M7 (70.4 um) raises n2 early and M8 (20.5 um) lowers it late,
which starts each fall ahead of the rise that it meets. M8 is drawn at 0.18 um so that the overlaps keep their
previous values from ss to ff (``drivers-edge-overlap.rst``), and M6 went from 6 to 7 um to drive M8's larger gate.
The chain keeps its width and the core its floorplan.

Clock chain
-----------

``signoff sim signoff/dipring.toml clockchain --samples 0`` on the extracted core, with the previous drivers
(110 and 54 um last stage) and with these. Rise and fall are the mean of the four gates, the imbalance is the worst
gate's difference over its mean, and an overlap is the time in a period that both gates of a pair sit above
mid-rail.

.. list-table::
   :header-rows: 1

   * - corner, drivers
     - rise, fall (ps)
     - imbalance (%)
     - overlap I, Q (ps)
     - duty I, Q (%)
     - spread (ps)
   * - tt, previous
     - 85.1, 50.9
     - 50.5
     - -10.0, -8.5
     - 49.59, 49.66
     - 1.43
   * - tt, balanced
     - 77.4, 73.7
     - 5.1
     - -9.8, -8.4
     - 49.59, 49.65
     - 1.31
   * - ss_cold, previous
     - 109.5, 65.7
     - 50.3
     - 10.6, 14.0
     - 50.42, 50.59
     - 0.83
   * - ss_cold, balanced
     - 98.3, 94.6
     - 4.1
     - 15.0, 18.5
     - 50.60, 50.75
     - 0.94
   * - ss_hot, previous
     - 121.0, 73.7
     - 48.7
     - 14.7, 18.9
     - 50.60, 50.79
     - 1.02
   * - ss_hot, balanced
     - 110.5, 106.3
     - 4.2
     - 13.9, 18.2
     - 50.55, 50.74
     - 0.75
   * - ff_hot, previous
     - 69.7, 45.6
     - 41.9
     - -19.6, -18.7
     - 49.20, 49.24
     - 2.83
   * - ff_hot, balanced
     - 64.7, 66.6
     - 3.0
     - -18.9, -18.2
     - 49.22, 49.25
     - 2.83

Circulator
----------

``signoff sim signoff/dipring.toml ring_tx --samples 0`` on the extracted core. The common-mode line is the one at
4fm at ANT, taken from the saved waveforms of the 0, 120 and 240 degree centre runs as the part that does not
move with the carrier phase.

.. list-table::
   :header-rows: 1

   * - corner, drivers
     - loss (dB)
     - centre isolation (dB)
     - power (mW)
     - rise, fall (ps)
     - imbalance (%)
     - line at 4fm (dBm)
   * - tt, previous
     - 3.38
     - 20.19
     - 7.71
     - 82.9, 50.8
     - 48.2
     - -28.4
   * - tt, balanced
     - 3.38
     - 20.25
     - 8.00
     - 75.6, 74.4
     - 1.9
     - -29.3
   * - ss_cold, previous
     - 3.54
     - 21.38
     - 5.85
     - 107.6, 65.4
     - 49.1
     - -32.0
   * - ss_cold, balanced
     - 3.53
     - 21.31
     - 6.07
     - 97.0, 94.9
     - 2.4
     - -36.6
   * - ss_hot, previous
     - 3.63
     - 22.63
     - 5.84
     - 119.1, 73.4
     - 47.8
     - -32.4
   * - ss_hot, balanced
     - 3.62
     - 22.48
     - 6.07
     - 109.2, 106.5
     - 2.6
     - -37.1
   * - ff_hot, previous
     - 3.49
     - 18.75
     - 10.15
     - 67.4, 45.9
     - 38.3
     - -26.0
   * - ff_hot, balanced
     - 3.51
     - 18.68
     - 10.55
     - 62.9, 67.8
     - 7.8
     - -26.6

The centre isolation at ff_hot, the lowest, fell by 0.07 dB and the band edges there by 0.6 dB (26.5 dB). The
common-mode line fell by 0.6 to 0.9 dB at tt and ff_hot and by 4.6 to 4.7 dB at the slow corners, where the
overlaps are positive. It follows the mid-rail crossing of a phase with its complement more than the edge time.
With M8 at 30 um in the extracted netlist, which moves the overlap at tt from -10 to +25 ps, the line read -39.6 dBm
at tt and -35.3 dBm at ff_hot in ``ring_tx``, but the centre isolation fell to 19.38 dB at tt and 18.24 dB at
ff_hot and the loss rose by 0.10 to 0.13 dB, so the overlaps were kept at their previous values.

Mismatch and layout
-------------------

At ss_cold, 200 fixed-seed mismatch samples of ``clockchain`` on the extracted core (``signoff sim
signoff/dipring.toml clockchain --corner ss_cold --samples 200``) gave a crossing spread of 0.73 to 10.66 ps, with
a mean of 5.61 ps and a sigma of 2.36 ps. Mean plus three sigma is 12.68 ps and no sample is over 12 ps, against
12.55 ps and three samples on the first-cut schematic (``mismatch-corners.rst``), so the I/Q timing budget is still
missed at ss_cold by about the same amount. The gate edge imbalance of those samples lies between 3.1 and 6.9%.

``signoff run signoff/rfcore.toml`` passes with these drivers (no DRC violation, LVS match, 782 fingers joined into
63 transistors), and the core's power-down current at ff_hot rose from 0.40 to 0.49 uA with the wider devices.
``make rf-resistance`` was not repeated, because the switch paths and their wiring did not change.
