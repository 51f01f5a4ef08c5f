* clock chain into both switch quads, every ring node terminated

* 0 dBm from 50 ohm
vsrc src 0 sin(0 0.6325 {fclk})
rsrc src clk_in 50

* supplies and controls
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdrv}
rrx rx rx_on 100
ren en drv_en 100
rrun run div_run 100

xclocks clk_in rx_on div_run i ib q qb clk_i vdd 0 clocks

* sequencer clock pin and its route
cclki clk_i 0 8f

* the core with every ring node terminated
xcore tx_p tx_n ant_p ant_n rx_p rx_n s1_p s1_n m_p m_n s2_p s2_n i ib q qb drv_en vdd vdrv 0 rfcore
rtx_p tx_p 0 50
rtx_n tx_n 0 50
rant_p ant_p 0 50
rant_n ant_n 0 50
rrx_p rx_p 0 50
rrx_n rx_n 0 50
rs1_p s1_p 0 50
rs1_n s1_n 0 50
rm_p m_p 0 50
rm_n m_n 0 50
rs2_p s2_p 0 50
rs2_n s2_n 0 50
