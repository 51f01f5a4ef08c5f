* tx driven, ant and rx terminated
rtx_p tx_p emf_p 50
rtx_n tx_n emf_n 50
vtx_p emf_p 0 sin(0 {atx} {ftx} 0 0 {theta})
vtx_n emf_n 0 sin(0 {-atx} {ftx} 0 0 {theta})
rant_p ant_p 0 50
rant_n ant_n 0 50
rrx_p rx_p 0 50
rrx_n rx_n 0 50
