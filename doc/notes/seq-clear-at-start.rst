Sequencer never left its unknown state in co-simulation
=======================================================

The first whole-circuit ``wakeup`` run at tt showed ``drv_en`` and ``ready`` low for all 120 ns, with the clock
chain running from 12 ns on. The flops of ``seq`` were still unknown: en is low from the start, and the
asynchronous clear is written as an edge (``negedge``), so a co-simulation that begins with en already low
never clears them. In silicon the clear is a level and holds the flops while en is low. The clear now reaches
the flops through a 1 fs simulation-only delay (``clear_n`` in the sequencer), which gives the simulator its edge
and leaves the synthesised netlist unchanged. With it, the co-simulated sequencer raised ``drv_en`` 34 and
``ready`` 50 clock cycles after en, and the Icarus reset and sequence tests still pass.
