dipring wakeup: en to settled loss and isolation through the sequencer, TX centre tone, one carrier phase a run
.include $ROOT/spice/ring.spice
.include $ROOT/spice/clocks.spice
.include $ROOT/spice/dipring.spice
.include $ROOT/spice/seq.spice
.include $ROOT/benches/inc/circulator.inc
.include $ROOT/benches/inc/drive_tx.inc
.param atx=0.4472
vtx_p emf_p 0 sin(0 {atx*sqrt(rsource/50)} {ftx} 0 0 {theta})
vtx_n emf_n 0 sin(0 {-atx*sqrt(rsource/50)} {ftx} 0 0 {theta})

xdut tx_p tx_n ant_p ant_n rx_p rx_n clk_in en ready vdd vdrv 0 dipring

* en at 5 ns from a cmos driver, identical in every run
ven en_source 0 pwl(0 0 4.95n 0 5.05n {vdd})
xen en en_source vdd 0 sg13g2_buf_1
cready ready 0 10f

.control
set wr_singlescale
set wr_vecnames
save emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n en ready
tran $&tstepc 90n 0 5p
linearize
wrdata wave.dat emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n en ready
.endc
.end
