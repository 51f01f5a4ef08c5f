* ring: two reciprocal -90 degree cells and the non-reciprocal branch

.subckt ring tx_p tx_n ant_p ant_n rx_p rx_n gi gib gq gqb vss
xcell_ta tx_p tx_n ant_p ant_n vss lattice
xcell_ar ant_p ant_n rx_p rx_n vss lattice
xbranch tx_p tx_n rx_p rx_n gq gqb gi gib vss nonrecip

* port to quad wiring
cw_txp tx_p vss 6f
cw_txn tx_n vss 6f
cw_rxp rx_p vss 6f
cw_rxn rx_n vss 6f
.ends ring
