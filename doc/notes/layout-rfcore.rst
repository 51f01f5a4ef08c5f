The drawn RF core
=================

``layout/rfcore.tcl`` draws ``rfcore`` (367.5 by 202.6 um, 74,466 um2) with the kit's Magic generators, and
``signoff run signoff/rfcore.toml`` finds no DRC violation and an LVS match (96 devices and 20 ports). This note
records what the capacitance extraction does not show and what the extraction costs.

Device count and simulation time
--------------------------------

Magic extracts 782 transistors, one a finger. ``layout/join_fingers.py`` joins them into the 63 of the schematic,
keeping all 224 extracted capacitors. On the same machine and load, at tt, one ``ring_tx`` run (four centre
phases and the two edges, before the edge leads were lengthened) took 257 s of ngspice analysis time on the
extracted core against 254 s on the schematic, and one ``wakeup`` phase 197 to 199 s of CPU time against 197
to 211 s. The extracted core therefore costs nothing measurable, well inside the 1.5 times that the CI budget
allows.

Ring-node capacitance
---------------------

Magic's capacitance to vss of each ring node, p and n legs, in fF: rx 37.7 and 46.0, tx 37.2 and 54.4, ant 26.4
and 28.3, m 22.1 and 24.9, s1 20.2 and 19.3, s2 17.4 and 12.9. About 19 fF of the tx and rx figures is the quad's
own drain blocks, and the rest is the TopMetal1 runs of a_n and the links to the middle row, which the lower
series resistance needed. Every node but s1 and s2 is over the 20 fF budget of wiring a node, and tx and rx are unbalanced by up
to 17 fF between their legs. The centre isolation on the extracted core lies between 0.23 dB below (tt, 20.19
against 20.42 dB) and 0.82 dB above (ss_cold) the schematic's, and the worst, at ff_hot, is 0.17 dB lower (18.75
against 18.92 dB), so the shunt capacitors of the cells were not retuned.

Gate routes
-----------

The I and Q driver chains are mirror images. The extracted gate nets, each the sum of Magic's capacitances on the
net, are gi 185.74 fF and gq 185.23 fF (0.3% apart), gib 191.53 fF and gqb 191.25 fF (0.15%), against the 2%
budget. The drivers of balanced edges (``drivers-balanced-edges.rst``) keep the chain's width, because the five PMOS
fingers added to the last stage equal the five NMOS fingers taken from it.

Wiring resistance
-----------------

The capacitance extraction that every bench simulates has no wire resistance, so ``make rf-resistance``
extracts the core once more with Magic's resistance extraction (``corners/rf.toml``). Its ``rf_path`` bench
holds each of the eight switch paths on through the core's own drivers at ss_hot and forces a few mV from the
tx or rx pin to the s1 or s2 pin, on that netlist and on the schematic's quads. The difference is the wiring in
series with each path: 0.60 to 0.68 ohm, against the budget of 0.5 ohm a path, on an on-resistance of 3.49 ohm.
The n legs carry the most (0.68 ohm on the straight n paths), and the geometry alone accounts for 0.42 to
0.46 ohm at the kit's typical via resistances.

One whole ``ring_tx`` at ss_hot on the resistance extraction read 4.11 dB loss, 22.75 dB centre isolation and
38.3 and 38.8 dB at the band edges, against 3.63, 22.63, 53.6 and 47.8 dB on the capacitance extraction. The
loss rises by 0.49 dB and stays under the 6.0 dB limit, the centre isolation does not fall, and the edges lose
9 to 15 dB but stay 15 dB above the centre. Each centre run took about 13 minutes on the resistance
extraction (about two hours for the bench), against about half a minute on the joined capacitance extraction,
so the whole-circuit benches keep the capacitance extraction and this run is repeated whenever the layout
changes. The missed resistance budget is listed in ``signoff/pending``.

The resistance extraction keeps one device a finger, so part of that difference is the finger model, not the
wiring. ``ring_tx`` at ss_hot on Magic's capacitance extraction with one device a finger read 3.72 dB loss and
22.88 dB centre isolation, against 3.63 and 22.63 dB with the fingers joined. Against that run the wiring alone
costs 0.40 dB of loss and 0.13 dB of isolation. The redraw cut the switch-path wiring from 0.98 to 0.68 ohm but
the loss that the wiring costs rose from 0.21 to 0.40 dB, so resistance outside the eight switch paths (the
lattice capacitors' runs or the gate routes), which ``rf_path`` does not see, carries part of it; it has not
been located. Magic extracts its typical sheet and via resistances at every corner, so ss_hot's worst-case
resistance does not reach the wires, and the figures above are typical wiring at a slow, hot device corner.
