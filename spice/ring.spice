* ring: the lattice coils around the drawn core
* Each lattice cell is a coil2 here and a latcap inside the core. Signals circulate
* tx to ant to rx; the branch from rx back to tx runs through the core's quads and
* the cells a and b.

.param coil_lw=3.465n coil_k=0.7 coil_q=15 lead_c=5f

* coil tolerance scales
.param coil_l_scale=1 coil_r_scale=1
.param coil_l_scale_ta=1 coil_l_scale_ar=1 coil_l_scale_a=1 coil_l_scale_b=1

.subckt ring tx_p tx_n ant_p ant_n rx_p rx_n i ib q qb drv_en vdd vdrv vss

* reciprocal cells
xcoil_ta tx_p tx_n ant_p ant_n coil2 lw={coil_lw*coil_l_scale*coil_l_scale_ta} k={coil_k} q={coil_q}
+ r_scale={coil_r_scale}
xcoil_ar ant_p ant_n rx_p rx_n coil2 lw={coil_lw*coil_l_scale*coil_l_scale_ar} k={coil_k} q={coil_q}
+ r_scale={coil_r_scale}

* non-reciprocal branch
xcoil_a s1_p s1_n m_p m_n coil2 lw={coil_lw*coil_l_scale*coil_l_scale_a} k={coil_k} q={coil_q}
+ r_scale={coil_r_scale}
xcoil_b m_p m_n s2_p s2_n coil2 lw={coil_lw*coil_l_scale*coil_l_scale_b} k={coil_k} q={coil_q}
+ r_scale={coil_r_scale}

xcore tx_p tx_n ant_p ant_n rx_p rx_n s1_p s1_n m_p m_n s2_p s2_n
+ i ib q qb drv_en vdd vdrv vss rfcore

* coil leads to the core's pins, lead_c an end
cw_txp tx_p vss {lead_c}
cw_txn tx_n vss {lead_c}
cw_antp ant_p vss {2*lead_c}
cw_antn ant_n vss {2*lead_c}
cw_rxp rx_p vss {lead_c}
cw_rxn rx_n vss {lead_c}
cw_s1p s1_p vss {lead_c}
cw_s1n s1_n vss {lead_c}
cw_mp m_p vss {2*lead_c}
cw_mn m_n vss {2*lead_c}
cw_s2p s2_p vss {lead_c}
cw_s2n s2_n vss {lead_c}
.ends ring
