The drawn RF core
=================

``layout/rfcore.tcl`` draws ``rfcore`` (367.5 by 208.6 um, 76,671 um2) with the kit's Magic generators, and
``signoff run signoff/rfcore.toml`` finds no DRC violation and an LVS match (96 devices and 20 ports). This note
records what the capacitance extraction does not show and what the extraction costs.

Design rule check
-----------------

The core's DRC runs the kit's KLayout deck without its density and antenna rules. signoff's report for rfcore
(``build/signoff/rfcore/report.json``) notes that density rules run only on cells with ``density = true`` and that
antenna rules are not run. ``signoff help drawn`` describes ``density = true`` as the mark of a finished tile and
lists antennas among what the drawn-layout checks leave out. rfcore is a macro and not a finished tile, so neither
rule set has been applied to it. The deck runs its recommended rules as well, but its TM2.bR, 5 um between
TopMetal2 lines where one is wider than 5 um over a run of more than 50 um, does not see two wide lines facing each
other, so ``layout/wide_space.py`` measures that rule on the core in ``make test`` and finds no pair (note "Wide
TopMetal2 lines too close over long runs").

Device count and simulation time
--------------------------------

Magic extracts 782 transistors, one a finger. ``layout/join_fingers.py`` joins them into the 63 of the schematic,
keeping all 220 extracted capacitors. On the same machine and load, at tt, one ``ring_tx`` run (four centre
phases and the two edges, before the edge leads were lengthened) took 257 s of ngspice analysis time on the
extracted core of an earlier layout against 254 s on the schematic, and one ``wakeup`` phase 197 to 199 s of CPU
time against 197 to 211 s. The extracted core therefore costs nothing measurable, well inside the 1.5 times that
the CI budget allows.

Ring-node capacitance
---------------------

Magic's capacitance of each ring node to vss, printed by ``python3 layout/net_caps.py build/extracted/rfcore.spice``
with the node names after ``make extraction``:

======  =========  =========  =====================
node    p leg, fF  n leg, fF  previous core, fF
======  =========  =========  =====================
tx      37.2       57.9       37.2 and 54.4
rx      37.8       49.8       37.7 and 46.0
ant     26.6       28.9       26.4 and 28.3
m       22.5       25.3       22.1 and 24.9
s1      23.6       22.7       20.2 and 19.3
s2      21.0       16.2       17.4 and 12.9
======  =========  =========  =====================

About 19 fF of the tx and rx figures is the quad's own drain blocks, and the rest is the TopMetal1 runs of a_n and
the links to the middle row. The taller quad rows and the TopMetal2 strap over the a_n band added 3 to 4 fF to
every tx, rx, s1 and s2 leg. Every node but s2_n is over the 20 fF budget of wiring a node, and tx and rx are
unbalanced by up to 21 fF between their legs. Each quad also couples its a and b nets by 126 to 128 fF of wiring
(the Metal3 combs and the plates over them), as on the previous core, in parallel with the open switches.

The added capacitance costs nothing that the runs resolve. On the capacitance extraction of this core, with the
drivers' enable gate still on vdrv, ``ring_tx`` read 3.68 dB loss and 21.62 dB centre isolation at ss_hot and
3.38 dB and 17.93 dB at ff_hot, and 3.35 and 3.60 dB with 19.21 and 21.43 dB at tt and ss_cold (``signoff sim signoff/dipring.toml ring_tx --corner tt,ss_cold --samples
0 -j 2``); ``ring_rx`` read 3.68 dB receive loss at ss_hot (``signoff sim signoff/dipring.toml ring_rx --corner
ss_hot --samples 0 -j 1``). The greatest losses and the lowest isolation over the corners on the previous core were
3.68 dB, 3.67 dB and 17.93 dB. The shunt capacitors of the cells were therefore not retuned.

Gate routes
-----------

The I and Q driver chains are mirror images. The extracted gate nets, each the sum of Magic's capacitances on the
net (``layout/net_caps.py``, total), are gi 178.15 fF and gq 177.61 fF (0.30% apart), gib 183.96 fF and gqb
183.69 fF (0.15%), against the 2% budget. The drivers of balanced edges (``drivers-balanced-edges.rst``) keep the
chain's width, because the five PMOS fingers added to the last stage equal the five NMOS fingers taken from it.
Each chain's NAND takes its PMOS sources and guard ring from the chain's vdd line, which rises on Metal4 beside the
vdrv_sw bus from the enable inverter, and its source strap crosses under the bus on Metal3. With that change the
gate nets and the ring nodes kept their capacitances to 0.01 fF and the switch paths their resistances. Setting
the quads' source buses 5 um apart (note "Wide TopMetal2 lines too close over long runs") moved the gate nets by
0.04 fF or less and the ring nodes by up to 0.5 fF to vss.

Switch-path resistance
----------------------

The capacitance extraction that every bench simulates has no wire resistance, so ``make rf-resistance`` extracts
the core once more with Magic's resistance extraction (``corners/rf.toml``). Its ``rf_path`` bench holds each of
the eight switch paths on through the core's own drivers at ss_hot and forces a few mV from the tx or rx pin to
the s1 or s2 pin, on that netlist and on the schematic's quads. The difference is the wiring in series with the
path, against the budget of 0.5 ohm a path, on an on-resistance of 3.49 ohm:

===========  =======  =======
path         tx, ohm  rx, ohm
===========  =======  =======
straight p   0.610    0.612
straight n   0.652    0.652
cross p      0.658    0.661
cross n      0.599    0.598
===========  =======  =======

Every path is over the budget. Three redraws were measured, each by ``rf_path`` on its own resistance
extraction, before TM2.bR narrowed the source buses (below):

=============================================================================  ==============
layout                                                                         paths, ohm
=============================================================================  ==============
previous core                                                                  0.605 to 0.682
1: rows 9 um from the quad's centre line, so that the source buses grow from   0.576 to 0.629
4 to 7 um of TopMetal2; a TopMetal2 strap over the a_n band; the b_n source
blocks of the middle columns joined on TopMetal1
2: Via2 on one half of each stripe under Metal3 plates, in place of the        0.643 to 0.689
Metal3 combs; rows 12 um from the centre line
3: combs restored; rows 12 um; 8 um a strips; s risers 10 um wide with          0.567 to 0.621
TopMetal1 under them where the lattice links leave room
=============================================================================  ==============

The core keeps the first redraw. The third read 0.008 ohm less on the worst path but put 6 to 10 fF more on
tx_n, rx_n, s1 and s2. The rule TM2.bR then moved the first redraw's source buses 5 um apart, each 5.5 um wide
with TopVia2 cuts over 5.5 um of each column in place of 7 um, which gives the table above. Buses that kept 7 um
over their own columns and 5.5 um between them read 0.579 to 0.642 ohm (``rf_path`` on that layout's resistance
extraction) and were not kept: they face each other 3.5 um apart over 50 um, broken only by two 1.64 um stretches
at 5 um, which meets the rule's letter by its breaks and not its intent. The second read higher because Via2 on half a stripe has half the cuts, while a
full-length Via2 under a Metal3 tooth also reaches the Via3 band at the tooth's end.

The floor lies in the stripes. Each source or drain stripe of a switch has 14 diffusion contacts and 11 Via1 cuts
from the kit's generator and 11 Via2 cuts of the quad, 2.85 ohm at the kit's typical values (17 ohm a contact,
9 ohm a via cut). The 24 stripes on each side of a switch make that 0.12 ohm, so 0.24 ohm of each path lies below
Metal3 before any run is counted, and Magic's network puts 3.41 ohm on each stripe (0.28 ohm a path). The
remaining 0.32 to 0.38 ohm is spread over the source buses and their TopVia2 cuts, the s risers, the drain bands
and strips, the Metal3 to Metal5 plates with their vias, and the 13 um from each tx and rx pin at the core's edge
to its strip, none of them over about 0.06 ohm. The floor is fixed by the schematic's 48 fingers of 5 um and the
kit's cut sizes, so meeting the budget would take the part above Metal3 under 0.22 ohm, about two fifths off
every piece at once.

In the real-number model at tt (``tests/cases/model_tt.params``, each ``switch_scale`` set to 2.59 / (2.59 + R),
four carrier phases through ``model.records.centre``), 0.576 to 0.629 ohm in series with every switch raises the
loss by 0.057 to 0.062 dB against 3.294 dB, and 0.68 ohm, above the present 0.661 ohm, by 0.067 dB. The part of the budget that is missed is
therefore worth about 0.01 dB of loss.

Ring-node wiring
----------------

Most of the rest of the added loss lies in the wiring between each ring-node pin and its lattice capacitors. The
``ring_nodes`` bench holds all eight switches off, drives one pin at a time at 2.45 GHz with every other pin at ac
ground, and prints the real and imaginary parts of the pin's admittance. It runs on the resistance extraction
(``signoff sim corners/rf.toml ring_nodes --corner ss_hot -j 1 --out build/signoff/rf-nodes``) and on Magic's
capacitance extraction with one device a finger (the same command with ``-D
rc_netlist=build/extracted/rfcore.spice``), so that the difference of the conductances is the wiring's. Both runs
are part of ``make rf-resistance``. The wiring's resistance in series with each pin's capacitance, R = dG / (2 pi f
C)^2, follows:

====  ============  =====  ======  ============  =====  ======
node  p leg dG, uS  C, pF  R, ohm  n leg dG, uS  C, pF  R, ohm
====  ============  =====  ======  ============  =====  ======
tx    500           1.63   0.79    755           1.65   1.17
rx    521           1.63   0.82    695           1.64   1.09
ant   1139          1.93   1.29    868           1.93   0.98
m     681           1.93   0.77    1022          1.93   1.16
s1    690           1.60   1.13    472           1.60   0.78
s2    682           1.61   1.12    440           1.60   0.73
====  ============  =====  ======  ============  =====  ======

Every node sees 0.7 to 1.3 ohm in series with about 1.6 to 1.9 pF of lattice and switch capacitance, more than each
switch path has. The n legs of tx and rx reach their middle-row lattices over about 27 squares of TopMetal1 (a 6 um
strip down from the quad and a 4.9 um link along the row), because they cross the p legs on TopMetal2; s1_p and s2_p
join their lattice lines on TopMetal1 links, and the ant and m joints carry six capacitors each through the centre
risers. At the node amplitudes of ``ring_tx`` on the capacitance extraction at ss_hot (0.13 V a leg at tx, 0.15 V at
ant, 0.015 V at rx), and with m, s1 and s2 taken at 0.14 V, the 8.5 mS of added conductance dissipates about 7% of
the available TX power, about 0.3 dB of loss at typical wiring. This is an estimate and not a run. A strap of
TopMetal2 over the n legs' TopMetal1 runs wherever the p strips leave room is the fix that it points to.

The gate drive is slowed as well. On the resistance extraction the mean gate edges at the driver outputs are
113.3 and 112.6 ps at ff_hot, against 62.4 and 67.1 ps on the capacitance extraction. In the model at tt, gate
edges twice as slow raise the loss by 0.034 dB and the centre isolation by 1.1 dB, so the slower gates cost little
of the loss.

Runs on the resistance extraction
---------------------------------

Magic applies the kit's typical sheet and via resistances at every corner. The kit's Magic extraction rules give a
high-resistance corner as well (``ihp-sg13g2-extract.tech``, variants ``hrhc`` and ``hrlc``): 1.17 to 1.36 times
the typical metals, 1.29 times the contacts, 1.82 and 2.0 times the top vias and 2.22 times Via1 to Via4 (20
against 9 ohm a cut). The netlist carries no layer for each resistor, so ``make rf-resistance`` multiplies every
wire resistor by 2.22 for ss_hot (``layout/scale_wires.py``), which bounds the worst case from above, and keeps
the typical values for ff_hot. On the scaled netlist ``rf_path`` reads 1.33 to 1.47 ohm a path (``signoff sim
corners/rf.toml rf_path --corner ss_hot -j 1 -D rc_netlist=build/rc/rfcore_worst.spice``).

``ring_tx``'s four centre phases on the resistance extraction ran as separate ngspice processes, one a carrier
phase, each with its own start-up, by a runner that split the bench's phase loop (``signoff sim
corners/rf_ring.toml ring_tx_runs --corner ss_hot --samples 0 -j 1 -D core_netlist=build/rc/rfcore_worst.spice``,
and the same at ff_hot with ``build/rc/rfcore.spice``), and ``python3 -m measure ring --drive tx --centre-only
--dir FOLDER`` measured them. That runner's figures equalled the plain bench's, all 56 to the last printed digit at
tt on the capacitance extraction. It was removed when ``ring_tx`` became one stepped run, and ``make
rf-resistance`` now runs that run's centre phases (``ring_tx_centre``) at both corners, and ``make
rf-resistance-edges`` the whole bench. The stepped centre runs of ``make rf-resistance`` read 4.61 dB loss and
24.72 dB centre isolation at ss_hot on the scaled netlist and 3.92 dB and 18.45 dB at ff_hot, within 0.01 dB of the
separate runs, in 88 and 115 minutes of wall time beside other runs. The capacitance-extraction runs are ``signoff sim
signoff/dipring.toml ring_tx --corner ss_hot --samples 0 -j 1 --out build/signoff/c-ring-ss-hot`` and the same at
ff_hot. In the table the isolation is at the centre, the edges are the two band-edge tones, and the gate edges are
the mean rise and fall at the driver outputs. Every run of the table was made with the drivers' enable gate on
vdrv and the source buses 7 um wide and 2 um apart. On the present core the capacitance extraction reads 3.61 dB
and 20.65 dB at ss_hot and 3.37 dB and 18.00 dB at ff_hot in the whole sign-off run, and the resistance
extraction's ``ring_tx`` was not run again.

=================================  ========  =============  ============  ======================  =========
extraction, corner                 loss, dB  isolation, dB  edges, dB     gate edges, ps          power, mW
=================================  ========  =============  ============  ======================  =========
capacitance, ss_hot                3.68      21.62          43.34, 38.67  108.1, 105.3            6.04
resistance, wires x 2.22, ss_hot   4.61      24.72          not run       225 to 237, 203 to 205  6.99
capacitance, ff_hot                3.38      17.93          25.01, 24.91  62.4, 67.1              10.50
resistance, typical wires, ff_hot  3.92      18.45          not run       113.3, 112.6            12.17
=================================  ========  =============  ============  ======================  =========

On the resistance extraction the centre loss rises by 0.92 dB at ss_hot, with every wire at 2.22 times typical,
and by 0.54 dB at ff_hot at typical wiring, and the centre isolation rises by 3.1 and 0.5 dB. Both rows hold, by
1.39 dB of loss at ss_hot and 3.45 dB of isolation at ff_hot. Of the 0.54 dB at ff_hot, the model puts about
0.06 dB on the switch paths and 0.03 dB on the slower gates, and the ring-node estimate above about 0.3 dB; the
rest, about 0.15 dB, is not located. On the previous core one device a finger in place of the joined fingers
added 0.09 dB at ss_hot by itself, and that part is the finger model and not the wiring. At ss_hot
``ring_tx``'s 10 to 90% measure did not find one of the four gate edges (gib), and the other three rise in 225 to
237 ps and fall in 203 to 205 ps, about twice the capacitance extraction's. The supply power rises by 16% at both
corners.

The band edges were not run on the resistance extraction. A centre run took about 20 to 22 CPU minutes at ss_hot and
29 to 39 at ff_hot (125 CPU minutes for the four at ff_hot, from the runner's child times), against about half a
minute on the joined capacitance extraction. The band-edge windows of 57.6 and 73.6 ns take 2.3 and 2.9 times a
centre run, about two more hours of wall time on the shared machine after the centres, which did not fit, so the two
edge runs of each corner were stopped as they started. ``ring_tx_runs`` therefore reports its command as failed, and
the centre figures come from ``measure ring --centre-only`` on the same folders. On the previous core the edges lost
9 to 15 dB on the resistance extraction at ss_hot and stayed above 38 dB. At ff_hot, where the capacitance
extraction reads 25.0 and 24.9 dB at the edges, they are not known on the resistance extraction.
