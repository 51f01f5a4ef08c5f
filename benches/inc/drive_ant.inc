* ant driven, tx and rx terminated; the emf is the bench's own
rant_p ant_p emf_p 50
rant_n ant_n emf_n 50
rtx_p tx_p 0 50
rtx_n tx_n 0 50
rrx_p rx_p 0 50
rrx_n rx_n 0 50
