dipring spur: ANT spurs from a 20 mVpp square wave at fm/64 on vdrv, TX centre tone at three carrier phases
.include $ROOT/spice/ring.spice
.include $ROOT/spice/clocks.spice
.include $ROOT/spice/dipring.spice
.include $ROOT/spice/seq.spice
.include $ROOT/benches/inc/circulator.inc
.include $ROOT/benches/inc/held.inc
.include $ROOT/benches/inc/drive_tx.inc
.param atx=0.4472 aripple=20m
vtx_p emf_p 0 sin(0 {atx*sqrt(rsource/50)} {ftx} 0 0 {theta})
vtx_n emf_n 0 sin(0 {-atx*sqrt(rsource/50)} {ftx} 0 0 {theta})

.control
set wr_singlescale
set wr_vecnames
save emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
let tstop = 15n + 64*tmc
foreach th 000 120 240
  alterparam theta = $th
  reset
  tran $&tstepc $&tstop 0 5p
  linearize
  wrdata sp_c{$th}.dat emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
  destroy all
end
.endc
.end
