.subckt clocks clk_in rx_on div_run drv_en gi gib gq gqb clk_i vdd vdrv vss
xrx clk_in rx_on clk clkb vdd vss clkrx
xdiv clk clkb div_run i ib q qb vdd vss qdiv
xhdr drv_en vdrv vdrv_sw vss hdr
xdi i drv_en gi vdrv_sw vdd vss swdrv
xdib ib drv_en gib vdrv_sw vdd vss swdrv
xdq q drv_en gq vdrv_sw vdd vss swdrv
xdqb qb drv_en gqb vdrv_sw vdd vss swdrv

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

* route estimates
cclk clk vss 5f
cclkb clkb vss 5f
ci i vss 10f
cib ib vss 10f
cq q vss 10f
cqb qb vss 10f
cgi gi vss 30f
cgib gib vss 30f
cgq gq vss 30f
cgqb gqb vss 30f
.ends clocks
