dipring ring_rx: ANT to RX loss at the centre, four carrier phases
.include $ROOT/spice/ring.spice
.include $ROOT/spice/clocks.spice
.include $ROOT/spice/dipring.spice
.include $ROOT/spice/seq.spice
.include $ROOT/benches/inc/circulator.inc
.include $ROOT/benches/inc/held.inc
.include $ROOT/benches/inc/drive_ant.inc
.include $ROOT/benches/inc/steps.inc
.param aant=0.4472

* stepped emf, centre phases only
eant_p emf_p 0 carrier 0 {aant}
eant_n emf_n 0 carrier 0 {-aant}

.control
set wr_singlescale
set wr_vecnames
save emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
tran $&tstepc $&end_centre 0 5p
rusage time
linearize
wrdata rx_steps.dat emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
.endc
.end
