* tx driven, ant and rx terminated; atx is the emf from 50 ohm, scaled to keep the available power at any rsource
.param rsource=50
rtx_p tx_p emf_p {rsource}
rtx_n tx_n emf_n {rsource}
vtx_p emf_p 0 sin(0 {atx*sqrt(rsource/50)} {ftx} 0 0 {theta})
vtx_n emf_n 0 sin(0 {-atx*sqrt(rsource/50)} {ftx} 0 0 {theta})
rant_p ant_p 0 50
rant_n ant_n 0 50
rrx_p rx_p 0 50
rrx_n rx_n 0 50
