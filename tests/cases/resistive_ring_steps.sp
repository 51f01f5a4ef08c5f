resistive ring driven through the benches' stepped carrier
.param fcarrier=2.45e9 fm={fcarrier/3} tm={1/fm} fin={3*fm}
.include STEPS_INC
eemf_p emf_p 0 carrier 0 0.4472
eemf_n emf_n 0 carrier 0 -0.4472
rsource_p emf_p ant_p 50
rsource_n emf_n ant_n 50
rreceive_p ant_p rx_p 20
rreceive_n ant_n rx_n 20
rrx_p rx_p 0 50
rrx_n rx_n 0 50
crx_p rx_p 0 0.5p
crx_n rx_n 0 0.5p
rleak_p ant_p tx_p 400
rleak_n ant_n tx_n 400
rtx_p tx_p 0 50
rtx_n tx_n 0 50
.control
set wr_singlescale
set wr_vecnames
* step of Tm/64, so that every window holds whole samples
tran 1.913265306122449e-11 $&end_centre
linearize emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
wrdata rx_steps.dat emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
.endc
.end
