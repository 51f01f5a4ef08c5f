dipring ring_rx: ANT to RX loss at the centre, four carrier phases
.include $ROOT/spice/ring.spice
.include $ROOT/spice/clocks.spice
.include $ROOT/spice/dipring.spice
.include $ROOT/spice/seq.spice
.include $ROOT/benches/inc/circulator.inc
.include $ROOT/benches/inc/held.inc
.include $ROOT/benches/inc/drive_ant.inc
.param aant=0.4472

.control
set wr_singlescale
set wr_vecnames
save emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n

* three carrier phases and a fourth that checks the phase model
foreach th 000 120 240 180
  alterparam theta = $th
  reset
  tran $&tstepc 25n 0 5p
  rusage time
  linearize
  wrdata rx_c{$th}.dat emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
  destroy all
end
.endc
.end
