Sequencer setup at the slow corner
==================================

``make seq-flow`` missed setup at slow by 0.189 ns on the clock gate's enable, and by 6 ps on the ready and
drv_en outputs. The flops sit behind the gate and the two buffers that the clock-tree builder always puts
under it (a root and a cluster buffer, for 8 sinks as for 10 and with the clustering settings tried), so
their clock arrives 0.44 ns after the gate's. With the flop's 0.33 ns and the latch's 0.12 ns setup, that
leaves about 0.36 ns for the enable: one nand4, where the ten-bit ready code took an and4, a buffer and a
nand4. A two-level decode of the ten bits, nor2 into nand4, reaches the gate 0.70 ns after the flops' clock
in OpenSTA on the cells alone, against 0.69 ns available.

.. list-table::
   :header-rows: 1

   * - attempt
     - setup at slow
   * - sync flops on the free clk_i
     - stops in global placement (RSZ-3006); with the clear buffered, -0.186 ns: clk_i gets a root and a leaf buffer of its own, the eight gated flops still sit behind two, and the sync flops clock on after ready
   * - ten-bit code split over the scan clock gate's GATE and SCE, OR in the cell
     - -0.299 ns: sg13g2_slgcp_1 needs 0.19 to 0.25 ns of setup at slow, against 0.10 to 0.12 ns for sg13g2_lgcp_1
   * - count loaded with ones during the sync fill, eight high bits as two nand4 into GATE and SCE
     - -0.021 ns, -0.085 ns with the nands beside the gate; seven bits -0.031 ns
   * - four bits, sync[1] and the phase, one nand4 into sg13g2_lgcp_1
     - +0.009 ns as synthesis shared drv_en's and3 with it; +0.108 ns with the nand beside the gate


The last is the fix. seq_clock_gate takes the four stop bits and the cell map puts a kit nand4 beside the
latch, so nothing else loads the enable; ready and drv_en decode from the same bits. The flow now reads
setup +0.108 ns (gate +0.123 ns, ready +0.109 ns), hold +0.124 ns and no violations. Every flow run of a
changed netlist stopped in RSZ-3006, where the fanout repair of en moved the filter's input, marked do not
touch, behind a new buffer; flow/seq/keep.tcl now gives the registers' clear a buffer of its own. The cost
is the power-up code: a random flop state with en high now starts with ready high one time in 16 (246 of
the powerup bench's 4096 states, 2 before) and with drv_en one time in 8 (488, 243 before). The function,
the benches and the en-low rule are unchanged.
