Power-down current over whole clock periods
===========================================

``pdown`` first averaged the supply current from 15 to 20 ns, 8.17 periods of the 1.633 GHz clock that keeps
running at ``clk_in`` while en is low. The clock couples a ripple of about 15 uA peak onto vdd, so the part
period in the window added a few hundred nA to a figure of 0.04 to 1 uA. The power-up run showed it, where a
window of 40 whole periods read well below ``pdown`` at tt.

The run now lasts 40 ns and averages the last 40 whole clock periods (24.5 ns). ``signoff sim
signoff/dipring.toml pdown --corner ff_hot,tt`` on the extracted core:

.. list-table::
   :header-rows: 1

   * - corner
     - 15 to 20 ns (uA)
     - 40 whole periods (uA)
   * - tt
     - 0.27
     - 0.044
   * - ff_hot
     - 1.284
     - 0.996

The row holds at ff_hot either way; the old window read high, never low.
