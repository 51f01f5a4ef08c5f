* tx driven through rsource, ant and rx terminated; the emf is the bench's own
.param rsource=50
rtx_p tx_p emf_p {rsource}
rtx_n tx_n emf_n {rsource}
rant_p ant_p 0 50
rant_n ant_n 0 50
rrx_p rx_p 0 50
rrx_n rx_n 0 50
