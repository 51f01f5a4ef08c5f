.subckt clocks clk_in rx_on div_run i ib q qb clk_i vdd vss
xrx clk_in rx_on clk clkb vdd vss clkrx
xdiv clk clkb div_run i ib q qb vdd vss qdiv

* sequencer clock tap, with equal dummies on the other phases
xtap clk_i i vdd vss sg13g2_buf_4
xtapib tap_ib ib vdd vss sg13g2_buf_4
xtapq tap_q q vdd vss sg13g2_buf_4
xtapqb tap_qb qb vdd vss sg13g2_buf_4
ctapib tap_ib vss 8f
ctapq tap_q vss 8f
ctapqb tap_qb vss 8f

* bottom plate of the receiver's coupling capacitor
cclkin clk_in vss 4f

* route estimates, divider to the core's phase pins
cclk clk vss 5f
cclkb clkb vss 5f
ci i vss 10f
cib ib vss 10f
cq q vss 10f
cqb qb vss 10f
.ends clocks
