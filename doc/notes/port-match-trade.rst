Port match against isolation
============================

The lattice cells were tuned by transient for the best worst-phase centre isolation, and the TX port was left
with a return loss of 5.47 to 5.53 dB over the corners (``ring_tx``, extracted core, worst over carrier phase).
Its direct term alone reflects 0.45 at -161 degrees, a differential input of about 38 - j14 ohm against
100 ohm; the folded image adds 0.07 to 0.08. ANT reads 13.7 to 15.8 dB and the band-edge tones 6.8 dB at TX.

The trade was swept with the model over the cross capacitance of every cell (0.8 pF an arm, -0.20 to +0.10 pF),
the end shunts (58 fF, -50 to +50 fF at every cell end) and the windings (3.3 nH, 0.90 to 1.10 times), all four
cells alike, at the parameters that the model bench measured at tt and at ff_hot (``model/records.py match``,
175 points a corner, ``make match-trade``). Isolation is the worst of the centre, worst over carrier phase, and
both edge tones; return loss is the worst over carrier phase and the edges.

.. list-table:: model, ff_hot
   :header-rows: 1

   * - cross (pF)
     - shunt (fF)
     - windings
     - loss (dB)
     - isolation (dB)
     - TX return (dB)
     - ANT return (dB)
   * - 0
     - 0
     - 1.00
     - 3.40
     - 19.41
     - 5.64
     - 14.63
   * - 0
     - +25
     - 1.05
     - 3.19
     - 18.46
     - 5.98
     - 17.45
   * - 0
     - 0
     - 1.05
     - 3.26
     - 18.59
     - 5.89
     - 16.39
   * - 0
     - 0
     - 1.10
     - 3.19
     - 17.82
     - 6.12
     - 18.17
   * - 0
     - 0
     - 0.90
     - 3.82
     - 21.11
     - 5.09
     - 11.37
   * - -0.15
     - 0
     - 1.10
     - 3.52
     - 15.88
     - 6.36
     - 11.68
   * - -0.20
     - +50
     - 1.10
     - 3.38
     - 15.07
     - 6.79
     - 11.77

No point of the grid comes near 10 dB at TX. The best TX return loss anywhere is 6.79 dB (model, ff_hot),
bought with 4.3 dB of isolation, and the cross and shunt capacitors move TX by a few tenths of a dB where the
windings move it by half a dB. The best point within 1 dB of today's isolation at ff_hot gains 0.34 dB (shunts
+25 fF, windings 1.05 times, 0.95 dB of isolation), and the windings at 1.05 times alone gain 0.25 dB for 0.82 dB.
The first needs the shunts redrawn and sits at the edge of the 1 dB allowance with a margin below the model's
isolation error at ff_hot (0.66 dB); the second is a value of the ring's coils only, so it was taken. The TX
port stays poorly matched because of what the switched branch presents there, not because of the cells' values.

Both ends of the trade and the chosen point were run on transistors (``ring_tx`` and ``ring_rx``, extracted core;
the return-loss end draws its cross arms as two 14.6 um plates in a copy of the tree, ``make match-ends``, and
the chosen point ran with ``--at coil_lw=3.465e-9``).

.. list-table:: transistors, extracted core
   :header-rows: 1

   * - point
     - corner
     - loss (dB)
     - isolation (dB)
     - TX return (dB)
     - ANT return (dB)
     - ANT to TX (dB)
   * - windings 3.3 nH (before)
     - tt
     - 3.38
     - 20.19
     - 5.47
     - 15.75
     - 9.35
   * - 
     - ff_hot
     - 3.49
     - 18.75
     - 5.52
     - 15.68
     - 10.30
   * - windings 3.465 nH (chosen)
     - tt
     - 3.35
     - 19.16
     - 5.68
     - 17.02
     - 8.80
   * - 
     - ff_hot
     - 3.36
     - 17.99
     - 5.78
     - 17.49
     - 9.75
   * - windings 2.97 nH (isolation end)
     - tt
     - 3.70
     - 22.34
     - 5.00
     - 12.90
     - 10.41
   * - 
     - ff_hot
     - 3.90
     - 20.33
     - 4.96
     - 12.20
     - 11.05
   * - windings 3.63 nH, cross 0.65 pF (return end)
     - tt
     - 3.30
     - 16.89
     - 6.28
     - 15.65
     - 9.84
   * - 
     - ff_hot
     - 3.55
     - 15.73
     - 6.24
     - 12.52
     - 10.88

The transistors follow the model. The chosen windings cost 0.76 dB of worst isolation at ff_hot (18.75 to
17.99 dB), within the 1 dB allowed, and gain 0.26 dB at TX, 1.8 dB at ANT and 0.13 dB of loss. The edge tones'
TX return loss moves from 6.8 to 7.1 dB. The aim of 10 dB at TX is not met, and the miss is listed in
``signoff/pending``.
