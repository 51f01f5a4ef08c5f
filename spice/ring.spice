* ring: the lattice coils around the drawn core
* Each lattice cell is a coil2 here and a latcap inside the core. Signals circulate
* tx to ant to rx; the branch from rx back to tx runs through the core's quads and
* the cells a and b.

.subckt ring tx_p tx_n ant_p ant_n rx_p rx_n i ib q qb drv_en vdd vdrv vss

* reciprocal cells
xcoil_ta tx_p tx_n ant_p ant_n coil2 lw=3.3n k=0.7 q=15
xcoil_ar ant_p ant_n rx_p rx_n coil2 lw=3.3n k=0.7 q=15

* non-reciprocal branch
xcoil_a s1_p s1_n m_p m_n coil2 lw=3.3n k=0.7 q=15
xcoil_b m_p m_n s2_p s2_n coil2 lw=3.3n k=0.7 q=15

xcore tx_p tx_n ant_p ant_n rx_p rx_n s1_p s1_n m_p m_n s2_p s2_n
+ i ib q qb drv_en vdd vdrv vss rfcore

* coil leads to the core's pins, 5f an end
cw_txp tx_p vss 5f
cw_txn tx_n vss 5f
cw_antp ant_p vss 10f
cw_antn ant_n vss 10f
cw_rxp rx_p vss 5f
cw_rxn rx_n vss 5f
cw_s1p s1_p vss 5f
cw_s1n s1_n vss 5f
cw_mp m_p vss 10f
cw_mn m_n vss 10f
cw_s2p s2_p vss 5f
cw_s2n s2_n vss 5f
.ends ring
