* ant driven, tx and rx terminated
rant_p ant_p emf_p 50
rant_n ant_n emf_n 50
vant_p emf_p 0 sin(0 {aant} {ftx} 0 0 {theta})
vant_n emf_n 0 sin(0 {-aant} {ftx} 0 0 {theta})
rtx_p tx_p 0 50
rtx_n tx_n 0 50
rrx_p rx_p 0 50
rrx_n rx_n 0 50
