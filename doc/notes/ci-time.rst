CI time
=======

A whole ``.ci/run`` of the tree before the CI cut took 50 min 56 s and 283.9 CPU minutes (user 281.6, sys 2.3) on
a clean clone on this 8-core machine, with up to six other simulations of the layout and sweep work running beside
it. An earlier run of the same tree beside up to 20 other ngspice processes lost ring_tx, ring_rx, spur and seq_flow
runs to their time-outs and was not counted, since the time-outs are wall time. The circulator benches carry nearly
all of it. ``ring_tx`` ran 14 times (four corners and ten mismatch samples
at tt), each as six transients with their own start-up: four centre runs of 25 ns and two edge runs of 57.6 and
73.6 ns. ``wakeup`` ran three 120 ns phases at each corner, ``spur`` three runs of 15 ns and 64 Tm, and ``ring_rx``
four runs of 25 ns at each corner and again under each of the two circuit faults.

Changes
-------

``ring_tx`` and ``ring_rx`` now drive one transient through all of their windows (README, Verification). Each
centre window is preceded by two modulation periods of settling after the carrier steps, and each edge window by
the half window that its settle check reads plus the same two periods, so ``ring_tx`` simulates 142.7 ns in place of
231 ns and ``ring_rx`` 62.4 ns in place of 100 ns. A trial deck at ss_hot with one 120 degree step at 25 ns and a
switch to 2.3990 GHz at 50 ns showed the centre figures within 0.002 dB of their final value two periods after the
step, and the edge isolation within 0.01 dB, so the edges' long leads were needed for the clock chain's start-up
drift alone. The ``wakeup`` phases end at 90 ns in place of 120 ns. ``ready`` rises 69.3 ns after en at ss_cold, the
latest corner, so 90 ns leaves 15.7 ns, and the same waveforms cut at 85 ns give the same figures at every corner.
One phase then took 203 s of CPU time in place of 298 s at tt, both run at once.

On the same netlist (the core before the switch quads were redrawn) the stepped benches give the separate runs'
figures. ``ring_tx`` read 3.3499 and 3.3500 dB loss at tt and 3.3854 and 3.3856 dB at ff_hot, 19.2169 and 19.2215
dB centre isolation at tt and 17.9302 and 17.9297 dB at ff_hot, and edge isolations within 0.003 dB. ``ring_rx``
read 3.3481 and 3.3486 dB at tt and 3.4188 and 3.4190 dB at ff_hot. ``wakeup`` read 65.349 ns at tt and 63.980 ns
at ff_hot with both lengths. The stepped runs are ``signoff sim signoff/dipring.toml ring_tx ring_rx --corner
tt,ff_hot --samples 0`` and the 90 ns ``wakeup``, the separate runs those of the CI run above.

Tried and not kept
------------------

Each of these was a copy of ``ring_tx`` with one setting changed, run beside an unchanged copy at the same time.

- A largest time step of 10 or 20 ps in place of 5 ps took 3% fewer time points in the centre runs. The step is
  set by the truncation error, not by the limit, and the limit protects the edge isolation near 50 dB.
- KLU in place of the default sparse solver, and gear of order 3, changed neither the time points nor the CPU time.
- reltol 3e-4 in place of 1e-4 took 23% fewer time points. The centre figures moved by 0.012 dB or less, but the
  edge isolation fell by 0.07 dB at ss_hot and by 0.23 dB at 2.4827 GHz at ss_cold. reltol 2e-4 moved the edges by
  0.050 and 0.055 dB at tt and by 0.19 dB at ss_cold. Both were rejected.

The ``iip3`` bench moved the other way. Its products were numerical at reltol 1e-4 (note "IM3 slope of the
intercept bench"), and at reltol 1e-5 with 16 Tm more settling it costs about three times its former CPU time.

Result
------

A whole ``.ci/run`` of the tree after these changes, with the redrawn core and the ``iip3`` bench at reltol 1e-5
with 60 minutes, took 42 min 53 s and 207.9 CPU minutes (user 206.1, sys 1.8) on a clean clone on the same machine
in the same session, with one or two resistance-extraction runs beside it for its first half hour. Both configurations
read SIGNOFF PASS. That is 27% under the tree before, against the 40% aimed at, and the cut stays open in
``signoff/pending`` as ``ci_time``. An earlier run of the same benches, in which ``iip3`` still had 25 minutes
and stopped at that time-out after two of its three transients, took 49 min 0 s and 201.2 CPU minutes beside
the crossed-corner runs.

Per corner the circulator benches now simulate 142.7 ns in ``ring_tx`` (14 runs), 62.4 ns in ``ring_rx`` (12 runs
with the faults' reruns), 3 x 90 ns in ``wakeup`` with the sequencer co-simulated, 3 x 93.4 ns in ``spur`` and
3 x 113 ns at reltol 1e-5 in ``iip3`` (tt alone). ``spur`` and ``wakeup`` now carry about half of what is left.
Their windows are set by the fm/64 ripple and by the sequencer's count to ``ready``, and each needs its three
carrier phases as separate transients, so no further cut was found that keeps every check and every figure
within 0.05 dB.
