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
     - ``ring_tx`` and ``ring_rx`` at every corner. The planted fault that swaps I and Q is not built yet
       (pending key ``faults``).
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
     - The Icarus reset test from random flop values. The transistor run ramping vdd with en low is not
       built yet (pending key ``powerup``).
   * - D8
     - A whole CI run was estimated at 30 to 185 minutes.
     - Short centre windows, faults on short benches, per-run CPU time recorded.
     - ``ring_tx`` prints ngspice's analysis time after every run and ``wakeup`` prints the CPU time of every
       phase (``cpu_c000_s``). The timed extracted runs wait for the drawn core (pending key ``layout``).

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
     - RTL; the flow's check of unclocked endpoints is not built yet (pending key ``seq_flow``).
   * - D16
     - One state register drives drv_en and ready, so a short en pulse clears both.
     - Icarus sequence test with 100 ps and 1 ns en-low pulses.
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
     - ``make clock-mismatch``, 200 samples of ``clockchain`` at tt; the mismatch of the receiver's duty
       cycle at the slow corners is not run.
   * - D22
     - The upper edge tone is 2.483 GHz, 3.3 MHz above the band.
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
     - The assembled core is to be one analog configuration with its own DRC, LVS and extraction, and
       its extracted netlist is to be used in ``ring_tx``, ``wakeup`` and ``spur`` at every corner.
     - Not built yet: the core is not drawn (pending key ``layout``).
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
