dipring iip3: TX to ANT third-order intercept from two tones at 189 and 190 of fm/64
.include $ROOT/spice/lattice.spice
.include $ROOT/spice/nonrecip.spice
.include $ROOT/spice/ring.spice
.include $ROOT/spice/clocks.spice
.include $ROOT/spice/dipring.spice
.include $ROOT/spice/seq.spice
.include $ROOT/benches/inc/circulator.inc
.include $ROOT/benches/inc/held.inc

* two tones of -10 dBm each, in series in every tx leg
.param atone=0.1414
rtx_p tx_p emf_p 50
rtx_n tx_n emf_n 50
vtx1_p emf_p tone_p sin(0 {atone} {189*fm/64})
vtx2_p tone_p 0 sin(0 {atone} {190*fm/64})
vtx1_n emf_n tone_n sin(0 {-atone} {189*fm/64})
vtx2_n tone_n 0 sin(0 {-atone} {190*fm/64})
rant_p ant_p 0 50
rant_n ant_n 0 50
rrx_p rx_p 0 50
rrx_n rx_n 0 50

.control
set wr_singlescale
set wr_vecnames
save emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
let tstop = 15n + 64*tmc
tran $&tstepc $&tstop 0 5p
linearize
wrdata ip_two.dat emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
.endc
.end
