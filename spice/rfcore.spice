* rfcore: the drawn RF core, switch quads, drivers with their header and lattice capacitors
* The coils stay outside, so every ring node is a pin. Wire loads come from the
* extraction of the layout, so this level holds devices only.

.subckt rfcore tx_p tx_n ant_p ant_n rx_p rx_n s1_p s1_n m_p m_n s2_p s2_n
+ i ib q qb drv_en vdd vdrv vss

* switch quads, Q at tx and I at rx
xquad_tx tx_p tx_n s1_p s1_n gq gqb vss swquad
xquad_rx rx_p rx_n s2_p s2_n gi gib vss swquad

* lattice capacitors, one set a cell
xcap_ta tx_p tx_n ant_p ant_n vss latcap
xcap_ar ant_p ant_n rx_p rx_n vss latcap
xcap_a s1_p s1_n m_p m_n vss latcap
xcap_b m_p m_n s2_p s2_n vss latcap

* header and drivers
xhdr drv_en vdrv vdrv_sw vss hdr
xdrv_i i drv_en gi vdrv_sw vdd vss swdrv
xdrv_ib ib drv_en gib vdrv_sw vdd vss swdrv
xdrv_q q drv_en gq vdrv_sw vdd vss swdrv
xdrv_qb qb drv_en gqb vdrv_sw vdd vss swdrv
.ends rfcore
