Design review
=============

The plan was reviewed before any design work, from the specification and the plan alone, and a second
time by reading the plan against the specification. Each finding below gives the failing case, its
severity, the fix now in the design and the test or run that covers it. A finding whose covering part is
not built yet is listed in ``signoff/pending`` under the key given here.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 38

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - D1
     - The I quad at TX with Q lagging sends the TX power to RX (TX to ANT -11.5 dB, TX to RX -5.3 dB).
     - ``swquad_rx`` takes I and ``swquad_tx`` takes Q; each straight pair closes on the true phase.
     - ``ring_tx`` and ``ring_rx`` at every corner, and the planted fault ``iq_swapped``, which swaps I and Q
       where the ring connects the phases to the core and must fail ``receive_loss``.
   * - D2
     - Three 0 dBm tones at once reach 0.67 V per leg and forward-bias the off switches.
     - One 0 dBm tone a run: the centre at three phases and each edge alone.
     - ``ring_tx`` prints ``vpeak_tx_v``; the measurement rejects a run holding two tones (test
       ``tests/test_measure_*``).
   * - D3
     - Wake-up judged at one carrier phase reads an early time.
     - Three ``wakeup`` runs with identical enable timing; C, A and B solved in every Tm window.
     - ``wakeup`` at every corner; a measurement test with A and B settling at different rates.
   * - D4
     - 140 um switches reach 8.7 ohm at ss, 70 C, and the centre isolation falls to 15.7 dB.
     - 240 um switches; the cells' shunt and cross capacitors are the tuning knob.
     - ``ring_tx`` at ``ss_cold`` and ``ss_hot``, and its ten mismatch samples.
   * - D5
     - A clkb made by one inverter and a sequencer pin on I alone skew I, Ib, Q and Qb by 18 to 72 ps.
     - Balanced clk and clkb, aligned complementary latch outputs, a buffered sequencer tap with
       dummy buffers on the other three phases.
     - ``clockchain`` at every corner (``make clock-corners``, run by CI) and its 200-sample mismatch run
       (``make clock-mismatch``).
   * - D6
     - The off header leaks 0.3 to 0.8 mA with vdd at 1.08 V and vdrv at 1.32 V.
     - The header's gate is driven from the vdrv domain.
     - ``pdown`` with equal and split supplies at ``ff_hot``.
   * - D7
     - Power-up with en high leaves the sequencer's flops at random.
     - en must be low while the supplies ramp; every output decodes from one state register that only
       the count reaches.
     - The Icarus reset test from random flop values, and ``make powerup``: the whole macro on transistors
       with the sequencer as kit cells, vdd and vdrv ramped from 0 V with en low, together and vdrv first.
       Every output stays under 0.2 mV and the current reads 1.39 uA at ``ff_hot`` once the ramp ends
       (``doc/notes/powerup.rst``). Closing the sequencer's setup timing cut the ready code to four state
       bits, so a random state with en high starts with ready high one time in 16, not 2 in 4096
       (``doc/notes/seq-setup-timing.rst``); the en-low rule is what holds the outputs low.
   * - D8
     - A whole CI run was estimated at 30 to 185 minutes.
     - Short centre windows, faults on short benches, per-run CPU time recorded.
     - ``ring_tx`` prints ngspice's analysis time after every run and ``wakeup`` prints the CPU time of every
       phase (``cpu_c000_s``). With the core drawn and its fingers joined, one ``ring_tx`` and one ``wakeup`` run
       at tt took as long extracted as on the schematic (``doc/notes/layout-rfcore.rst``).

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Finding
     - Fix
     - Covered by
   * - D9
     - Three carrier phases separate the clock feedthrough C from A and B.
     - ``ring_tx``, ``ring_rx``; measurement test of the exact C, A, B solution.
   * - D10
     - Every run must exist, and the measured phase steps must be 120 +- 1 degrees.
     - Measurement tests on missing, zeroed and wrongly stepped runs.
   * - D11
     - The spur figure leaves out harmonics of fm.
     - ``spur``; measurement test.
   * - D12
     - Two-tone IIP3 at 189 and 190 of fm/64, IM3 read at 188 and 191.
     - ``iip3`` (stretch, ``make iip3``).
   * - D13
     - The wake-up budget counts the synchroniser and the first divided edge.
     - ``wakeup``.
   * - D14
     - Active power includes the sequencer's clock-pin load.
     - ``ring_tx`` with the sequencer tap and dummies in the clock chain.
   * - D15
     - The sequencer has one clock at fm.
     - ``seq_flow``, whose ``violations`` count unclocked and unconstrained endpoints at both corners.
   * - D16
     - One state register drives drv_en and ready, so a short en pulse clears both.
     - Icarus sequence test with 100 ps and 1 ns en-low pulses, and ``seq_bench``, which wakes the sequencer
       around three instances of the circulator model and clears it with 20 ns, 1 ns and 3 ns en-low pulses.
   * - D17
     - The receiver's outputs are clamped low while it is off.
     - ``pdown``; ``clkrx_start``.
   * - D18
     - The two halves of every window must agree within 0.05 dB.
     - Measurement test with an unsettled window.
   * - D19
     - Drivers take about 3 mW at a taper of 3.
     - ``ring_tx`` prints ``power_mw``.
   * - D20
     - On-resistance rises about 60% over the 0 dBm swing at the slow corner.
     - ``ring_tx`` at ``ss_hot`` with the full swing.
   * - D21
     - Ten mismatch samples cannot reach 3 sigma.
     - ``make clock-mismatch``, ``make clock-mismatch-slow`` and ``make clock-mismatch-fast``, 200 samples of
       ``clockchain`` each at tt, ss_cold and ff_hot (A7).
   * - D22
     - The edge tones lie on grids commensurate with fm, now 2.3990 GHz (47 fm/16) and 2.4827 GHz (76 fm/25),
       1.0 MHz below and 2.7 MHz above the band.
     - Stated in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 38

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R1
     - Leaves extracted one by one leave the core's own wiring (drivers to quads, quads to capacitors)
       out of every check; 3 ohm in each switch costs about 1 dB of centre isolation.
     - The assembled core is one drawn cell, ``rfcore``, with its own analog configuration, and its
       extracted netlist is simulated in every bench of the whole circulator.
     - ``signoff/rfcore.toml`` (DRC, LVS, the joined extraction and ``rfcore_pdown``), and every bench of
       ``signoff/dipring.toml`` on the extracted core at every corner.
   * - R2
     - ready can rise before the circulator has settled while the wake-up time still passes.
     - The wake-up measurement fails the run when ready rises before loss and isolation have settled,
       and prints the later of the two times.
     - ``wakeup``; measurement test ``ready before settled``.
   * - R3
     - At exactly 3 fm a supply sideband is a direct term plus an image term, so one carrier phase can
       land on a null.
     - ``spur`` runs at three carrier phases, solves each sideband for its direct, image and clock terms,
       and prints the worst over every phase.
     - ``spur``; measurement test of the spur solution.

Review of the first cut and of the drawn core
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 38

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - A1
     - The clock chain's schematics were written by a generator from size tables.
     - The generator is gone. The ``.sch`` files are the sources, with each size's reason beside its device.
     - The tree itself (``xschem/``).
   * - A2
     - Three carrier phases fix C, A and B exactly, so nothing checks the model. A 2 mV term in
       e^{j2 theta} on each RX leg moved the centre isolation 0.34 dB optimistic unseen.
     - ``ring_tx`` and ``ring_rx`` run a fourth centre phase at 180 degrees, predicted from the other
       three. Half the residual is added to the worst loss and isolation and printed.
     - Measurement tests with the e^{j2 theta} term and with a 3 theta term of each sign
       (``tests/test_measure_ring.py``); ``ring_tx`` and ``ring_rx`` print the residual at every corner.
   * - A3
     - No spur test held a sideband with both a direct and an image term, so the best carrier phase
       passed in place of the worst.
     - None needed in the measurement, which already takes the worst.
     - Measurement test of a 1.6 mV direct and 1.4 mV image sideband at bin 193, its expected value the
       worst over theta (``tests/test_measure_spur.py``).
   * - A4
     - The wake-up tests allowed a 2 dB loss band, an 11 dB isolation limit, a dropped direct term or
       ready read from the first run alone.
     - Tests at the edges of each rule. A wake-up that the 120 ns runs cannot reach fails with a message
       that the run ended first.
     - ``tests/test_measure_wakeup.py``: loss 0.4 and 0.6 dB off settled, isolation 14.5 and 15.5 dB,
       direct term settling last, latest ready in each run position, run ending before the wake-up.
   * - A5
     - ``pdown`` picked its worst supply case by comparing ngspice strings.
     - The three currents are composed into a vector and ``vecmax`` picks the worst; ``rfcore_pdown``
       does the same.
     - ``pdown`` at ``ff_hot`` with ``--at vdrv=1.0``, where the last case is the largest: equal 1.2401,
       vdd low 1.1539, vdrv low 1.2505, worst printed 1.2505 uA (schematic).
   * - A6
     - The intercept was taken at one drive level, 89 dB under the tones, and the 3:1 slope was never
       checked.
     - Two two-tone levels, the IM3 slope printed and required to be 3 +- 0.3, the floor at the IM3
       bins printed from a one-tone run.
     - ``make iip3`` on the extracted core; measurement tests of the slope check.
   * - A7
     - Clock-chain and ring mismatch ran at tt alone.
     - Make targets at the slow and fast corners.
     - ``make clock-mismatch-slow``, ``make clock-mismatch-fast`` (200 samples each) and
       ``make ring-mismatch-fast`` (ten samples); results in ``doc/notes/mismatch-corners.rst``.
   * - E1
     - Magic extracts every finger, so rfcore would be about 760 transistors and every whole-circuit run
       about five times slower.
     - ``layout/join_fingers.py`` joins each transistor's fingers into one instance with their count and
       summed junction areas, keeping every capacitor; both configurations simulate that netlist.
     - ``tests/test_join_fingers.py``; the extracted device count and CPU ratio in
       ``doc/notes/layout-rfcore.rst``.
   * - E2
     - Faults planted in rfcore's schematic never reach the simulated netlist, which comes from the layout.
     - The circuit fault swaps I and Q in ``ring.spice``, where the phases reach the core; the layout fault
       draws one lattice cross capacitor 15.2 um square.
     - ``[[fault]]`` entries: ``iq_swapped`` fails ``spec:receive_loss`` in ``signoff/dipring.toml``,
       ``latcap_cross_small`` fails ``lvs`` in ``signoff/rfcore.toml``.
   * - E3
     - A capacitance extraction never sees the resistance of a finger bus on a thin metal.
     - The RF wiring runs on the top metals, and ``make rf-resistance`` measures each path.
     - ``make rf-resistance``, recorded in ``doc/notes/layout-rfcore.rst``.
   * - E4
     - A fourth-phase limit of 1% trips on a 0.5% 3 theta term that moves the loss by 0.045 dB.
     - Only a residual above 10% of ``|A| + |B|`` fails a run; below it half the residual is added.
     - Measurement tests with a known 3 theta term of each sign and a residual above 10%.

Review of the signed-off single-path macro
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 38

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - F1
     - The TX port reflects -5.5 dB worst over carrier phase (tt to ff_hot), about 1 dB of the loss, and no
       document gives a port match; the TX source was always an ideal 50 ohm.
     - ``ring_tx`` and ``ring_rx`` print the return loss at TX and ANT, worst over carrier phase, at the centre
       and at the edge tones, and the power the TX source delivers. The trade of return loss against
       isolation was swept over the cells' cross and shunt capacitors and windings; windings of 3.465 nH gain
       0.26 dB at TX and 1.8 dB at ANT for 0.76 dB of isolation at ff_hot. The 10 dB aim at TX is out of
       reach of the cells' values and is listed in ``signoff/pending`` as ``port_match_tx``.
     - ``return_tx_db`` and ``return_ant_db`` at every corner; measurement tests of a known reflection of
       each sign, the worst phase and a mismatched source; ``make match-trade`` and ``make match-ends``
       (``doc/notes/port-match-trade.rst``); ``make source-mismatch``, TX source of +-0.3 reflection at tt.
   * - F2
     - The gates rise in 83 ps and fall in 51 ps at tt (10 to 90%), so a phase and its complement leave
       common-mode lines of -28 dBm at 4 fm at ANT and RX (ff_hot -26 dBm, RX -23 dBm at 6 fm).
     - The last stage of ``swdrv`` is a 132 um PMOS and a 31.5 um NMOS, so the gates rise and fall within 10% of
       each other at every corner, and the stage before it keeps the gate overlaps where they were. The
       common-mode line at 4 fm fell by under 1 dB at tt and ff_hot and by 4.6 dB at the slow corners; it
       follows the overlap of a phase with its complement more than the edge times
       (``doc/notes/drivers-balanced-edges.rst``).
     - ``ring_tx`` prints every gate's rise and fall and ``gate_edge_imbalance_pct``, and the differential
       and common-mode lines at fm to 8 fm at ANT and RX, at every corner; ``clockchain`` prints the gate
       edges with the crossings (``make clock-corners``, run by CI); measurement test of purely
       common-mode and purely differential lines.
   * - F3
     - The coils were ideal, never varied, and not specified for the integrator.
     - The datasheet specifies the coil pair and the tolerance that the figures hold with. ``coil2`` and
       ``ring.spice`` take inductance and resistance scales, the whole set and one cell at a time.
     - ``make coil-tolerance``, eight cases at ff_hot (``doc/notes/coil-tolerance.rst``).
   * - F4
     - The signed-off figures have no wiring resistance; ff_hot never ran on the resistance extraction.
     - ``make rf-resistance`` runs ``ring_tx``'s centre on the resistance extraction at ss_hot, every wire resistor
       times 2.22 for the kit's high-resistance corner, and at ff_hot, and ``ring_nodes`` locates the
       rest of the loss in the lattice capacitors' wiring; the datasheet quotes both beside the capacitance-only
       figures. Three redraws left every switch path over 0.5 ohm (0.576 to 0.629 ohm kept), and 0.598 to
       0.661 ohm once TM2.bR set the source buses 5 um apart.
     - ``make rf-resistance``, recorded in ``doc/notes/layout-rfcore.rst``; open: ``rf_path_resistance`` in
       ``signoff/pending``.
   * - F5
     - The model's parameter files read Ib's fall edge as 765 ps at ss_cold and 539 ps at ss_hot.
     - Edges cut by the record's ends are dropped. The capacitance across a closed switch was also corrected.
       The model's isolation stayed 2.1 and 2.7 dB off the transistors' at the slow corners with the earlier
       drivers, 1.15 dB (ss_cold) and 0.99 dB (ss_hot) off with their enable gate on vdrv, and is up to 1.82 dB
       (ss_hot) off on the present core, from the switch conductance table's body effect near threshold (the
       real-number model's description).
     - ``tests/test_model_parameters.py`` with an edge on the cut; the ``model`` bench at every corner.
   * - F6
     - The datasheet's minimum isolation with mismatch quoted the tt samples alone.
     - The minimum is the lowest sample at any corner run.
     - ``make ring-mismatch-fast`` on the final core, quoted in the datasheet.
   * - F7
     - The crossed corners ran on the first-cut schematic without ``ring_tx``.
     - ``make crossed`` runs ``ring_tx`` and ``ring_rx`` with the other benches at the seven crossed corners, on the
       extracted core. Every row held, the lowest isolation 18.26 dB at ss, 1.32 V, -20 C with slow passives.
     - ``make crossed``, recorded in the note "Crossed corners".
   * - F8
     - The datasheet asked for a tracking clock while the edges ran with the clock fixed.
     - The datasheet states both clock modes.
     - ``make tracking-clock``, 2.40 and 2.48 GHz at tt and ff_hot.
   * - F9
     - The ANT-to-TX isolation was published nowhere.
     - ``ring_rx`` prints it as ``iso_ant_tx_db``, and the datasheet gives it.
     - ``ring_rx`` at every corner.
   * - F10
     - The switch on-resistance was quoted three ways in three documents.
     - The datasheet quotes the model bench's figure at each corner; the other documents point to it.
     - ``model`` bench, ``switch_on_ohm``.
   * - F11
     - The core's DRC runs without density and antenna rules, and no document says so.
     - The layout note states it, with the reason that signoff's report and help give.
     - ``doc/notes/layout-rfcore.rst``, Design rule check.

Review of the dual-path plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 38

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - G1
     - CI took 315 CPU minutes on the slower machine seen, 158 minutes on 2 cores against CI's 120, before the
       dual-path variant adds its own configuration.
     - ``ring_tx`` and ``ring_rx`` run all their windows in one stepped transient, and the ``wakeup`` phases end at
       90 ns; on the same netlist they agree with the separate runs within 0.005 dB and 0 ns (note "CI time").
       CI fell from 283.9 to 207.9 CPU minutes on clean clones on one machine, 27% against the 40% aimed at,
       which stays open as ``ci_time`` in ``signoff/pending``.
     - ``time bash .ci/run`` on clean clones of the tree before and after, on one machine in one session.

Review after the port-match and driver work
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 38

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - H5
     - The IM3 slope between -10 and -3 dBm a tone fell to 2.2 to 2.4 dB a dB with the new drivers.
     - The products at those levels were numerical. Both intercept decks run at reltol 1e-5 and settle 16 Tm
       longer, and the slopes then read 3.2 dB a dB or more at every level (note "IM3 slope of the intercept
       bench").
       On the core of that fix no pair of levels held 3 +- 0.3; on the present core -12 and -6 dBm do and give
       +30.9 dBm in the sweep, and the sign-off's pair, -9 and -3 dBm, gives +30.7 dBm, so the stretch row is met.
     - ``make iip3-sweep`` from -12 to +6 dBm a tone at tt; ``iip3`` at -9 and -3 dBm; measurement tests of
       the pair's choice, the floor margin and the slope check.

Minor findings after sign-off
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 38

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - P1
     - Over every fm/64 bin, vdrv ripple gave -34.18 dBc at ss_cold, vdd 1.32 V, vdrv 1.08 V.
     - Drivers' NAND on vdd, cutting their delay's pull by vdrv about 40%.
     - ``spur_split_supplies``; note "ANT spur from the driver supply's ripple".
   * - P2
     - The spur rows counted carrier sidebands alone; the README gave the core 202.6 um high.
     - Rows from the every-bin figure; 208.6 um.
     - ``spur`` in CI.
   * - P3
     - TM2.bR: each quad's source buses, 7 um wide, 2 um apart over 65.7 um, and the tx link 3.46 um under an
       8 um band over 55.5 um; the kit's deck, with shielding, reports none.
     - Buses 5.5 um wide and 5 um apart; the tx link 1.6 um lower.
     - ``layout/wide_space.py`` on the core in ``make test``, with unit cases in ``tests/test_wide_space.py``;
       note "Wide TopMetal2 lines too close over long runs".
