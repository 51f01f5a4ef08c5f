Power-up with en low
====================

``make powerup JOBS="-j 2"`` runs the bench ``powerup`` (``benches/powerup.sp``) at the four locked corners, with
``signoff sim signoff/dipring.toml powerup --samples 0 -j 2``; the runs are in
``build/signoff/dipring.sim.powerup``. The figures are from the present core, with the drivers' enable gate on vdd
and the quads' source buses 5 um apart. The deck is the whole macro as in ``pdown``: ``dipring_analog`` with the
core as its extracted layout (``build/layout/rfcore_joined.spice``, Magic's extraction with fingers joined), the receiver and divider as
schematics, and the sequencer as kit transistors (``build/seq/seq_cells.spice``), with the clock at ``clk_in``
running from the start and every port in 50 ohm. Every node starts at 0 V (``uic``, no operating point), en is held
low, and vdd and vdrv ramp to the corner's value in 100 ns, either together or vdrv first and vdd after it. From 10
ns after the last ramp to the end of the run 30 ns later, no sequencer output rose above 0.19 mV, so
``outputs_high`` is 0 in both cases at every corner. The supply current is the mean over the last 40 clock periods
(24.5 ns), because the clock puts about 15 uA peak of displacement current on vdd. It reads above the settled
power-down level, because the rails behind the off headers are still moving by leakage: the receiver's rail
discharges over a few hundred ns, and the 15 pF on vdrv_sw charges through the off header from near 0 V (40 mV at
ff_hot 40 ns after the ramp), which doubles the vdrv current until vdrv_sw reaches its leakage balance. At ff_hot
it reads 1.44 uA against 1.10 uA for ``pdown`` taken over whole clock periods, well under the 4 uA bar. One corner
takes about 3 CPU minutes (tt: 2 min 52 s for both cases, including loading the models).

.. list-table::
   :header-rows: 1

   * - corner
     - rx_on (uV)
     - div_run (uV)
     - drv_en (uV)
     - ready (uV)
     - outputs_high
     - current together (uA)
     - current vdrv first (uA)
     - current_ua
   * - tt
     - 128
     - 24
     - 13
     - 0.06
     - 0
     - 0.124
     - 0.180
     - 0.180
   * - ss_cold
     - 171
     - 34
     - 14
     - 0.001
     - 0
     - 0.077
     - 0.111
     - 0.111
   * - ss_hot
     - 187
     - 41
     - 18
     - 0.04
     - 0
     - 0.125
     - 0.147
     - 0.147
   * - ff_hot
     - 113
     - 25
     - 16
     - 2.7
     - 0
     - 1.403
     - 1.436
     - 1.436


The voltages are the largest over both cases.
