Coil tolerance at ff_hot
========================

The four lattice coils are drawn by the integrator, so their tolerance was run once on the extracted core at
ff_hot (1.32 V, 70 C), the corner of the lowest centre isolation. ``make coil-tolerance JOBS="-j 4"`` runs
``ring_tx`` once for each case with ``signoff sim signoff/dipring.toml ring_tx --corner ff_hot --samples 0 -j 1``
and the case's ``--at`` parameter, each into its own folder ``build/signoff/coil-tolerance-CASE``. The core is
Magic's capacitance extraction with the fingers joined (``build/layout/rfcore_joined.spice``), the receiver and
divider are transistors from their schematics, the sequencer runs as RTL in co-simulation, and the coils are the
lumped ``coil2`` model with 5 fF leads. The eight runs took about 8 minutes on four cores beside other runs.

Each case changes one parameter of ``spice/ring.spice``, whose defaults give the nominal netlist.
``coil_l_scale`` scales every winding, ``coil_l_scale_ta``, ``coil_l_scale_ar``, ``coil_l_scale_a`` and
``coil_l_scale_b`` scale one cell, and ``coil_r_scale`` scales every winding's series resistance. The resistance
follows the inductance, so a change of L keeps the Q. ``coil2`` has no temperature dependence, and every case,
nominal included, uses the resistance that gives a winding Q = 15 (3.56 ohm at 3.465 nH), also at 70 C. The case
``copper-70c`` raises it by 17% (copper's 0.39 %/K over 27 to 70 C), a winding Q of 12.8. The case ``arm-q-15``
raises it by 1 + k = 1.7 to 6.05 ohm, a winding Q of 8.8, so that a differentially driven arm has Q = 15.

The figures below are from the present core (windings of 3.465 nH, drivers with equal gate edges and their enable
gate on vdd, source buses 5 um apart); the TX return loss is the worst over carrier phase at the centre.

.. list-table::
   :header-rows: 1

   * - case
     - change
     - loss (dB)
     - worst isolation (dB)
     - centre (dB)
     - 2.3990 GHz (dB)
     - 2.4827 GHz (dB)
     - TX return (dB)
   * - ``nominal``
     - none
     - 3.37
     - 18.00
     - 18.00
     - 25.37
     - 25.27
     - 5.79
   * - ``l-plus-5``
     - every winding 3.638 nH
     - 3.30
     - 17.24
     - 17.24
     - 23.93
     - 23.71
     - 6.04
   * - ``l-minus-5``
     - every winding 3.292 nH
     - 3.50
     - 18.80
     - 18.80
     - 27.05
     - 27.12
     - 5.52
   * - ``k-0.65``
     - k = 0.65
     - 3.46
     - 18.49
     - 18.49
     - 26.33
     - 26.33
     - 5.64
   * - ``k-0.75``
     - k = 0.75
     - 3.30
     - 17.53
     - 17.53
     - 24.53
     - 24.35
     - 5.94
   * - ``arm-q-15``
     - every winding 6.05 ohm
     - 3.72
     - 18.56
     - 18.56
     - 26.04
     - 25.98
     - 5.84
   * - ``cell-ar-plus-2``
     - ``xcoil_ar`` 3.534 nH
     - 3.35
     - 17.83
     - 17.83
     - 24.97
     - 24.90
     - 5.81
   * - ``copper-70c``
     - every winding 4.16 ohm
     - 3.45
     - 18.14
     - 18.14
     - 25.54
     - 25.45
     - 5.80

Every case met both rows (loss of 6.0 dB or less, isolation of 15 dB or more), and none missed. The nominal run
reads 18.00 dB at the centre, as ``ring_tx`` at ff_hot does in the whole sign-off run, so the added parameters
leave the netlist unchanged. The isolation is lowest at the centre in every case. A larger arm inductance (L +5%
or k = 0.75) lowers it most, by 0.76 dB at L +5%, to 17.24 dB. A lower Q raises the isolation and costs loss,
0.35 dB at an arm Q of 15. Loss was run at ff_hot alone, and its own worst corner, ss_hot, was not run with these
cases. The first run of the same cases, on windings of 3.3 nH and the earlier drivers, read 17.99 to 19.53 dB,
a run with the enable gate still on vdrv 17.17 to 18.72 dB, and a run with the source buses 7 um wide and 2 um
apart 17.24 to 18.79 dB, and all three met every row as well.

The offset cell was chosen on windings of 3.3 nH and the earlier drivers by running each cell at 0.98 and 1.02 of
its inductance, with ``signoff sim
signoff/dipring.toml ring_tx --corner ff_hot --samples 0 -j 1 --at coil_l_scale_CELL=SCALE --out
build/signoff/coil-survey-CELL-SCALE``, three at a time. The two reciprocal cells move the centre isolation by
about 0.17 dB either way and the two cells of the switched branch by 0.03 dB or less. ``xcoil_ar`` at +2% read
the lowest, 0.002 dB under ``xcoil_ta`` at +2%, so the target offsets ``xcoil_ar`` by +2%.

.. list-table::
   :header-rows: 1

   * - cell
     - loss at 0.98, 1.02 (dB)
     - centre isolation at 0.98, 1.02 (dB)
   * - ``xcoil_ta``
     - 3.48, 3.50
     - 18.91, 18.58
   * - ``xcoil_ar``
     - 3.51, 3.47
     - 18.92, 18.58
   * - ``xcoil_a``
     - 3.54, 3.45
     - 18.73, 18.76
   * - ``xcoil_b``
     - 3.50, 3.48
     - 18.73, 18.76

Each case changes one parameter, and combinations were not run. Nor were a coupling between the coils of two
cells, a Q above 15 (the winding's resistance at -20 C is about 18% under the model's) or a self-resonance, which
``coil2`` does not have.
