resistive ring for the measurement tests
vemf_p emf_p 0 sin(0 0.4472 2.45e9 0 0 0)
vemf_n emf_n 0 sin(0 -0.4472 2.45e9 0 0 0)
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
foreach phase 000 120 240
  alter @vemf_p[sin] = [ 0 0.4472 2.45e9 0 0 $phase ]
  alter @vemf_n[sin] = [ 0 -0.4472 2.45e9 0 0 $phase ]
* step of Tm/64, so that every window holds whole samples
  tran 1.913265306122449e-11 12e-9
  linearize emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
  wrdata rx_c{$phase}.dat emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
end
.endc
.end
