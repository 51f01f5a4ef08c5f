dipring iip3: TX to ANT third-order intercept from two tones at 189 and 190 of fm/64, at two levels
.include $ROOT/spice/ring.spice
.include $ROOT/spice/clocks.spice
.include $ROOT/spice/dipring.spice
.include $ROOT/spice/seq.spice
.include $ROOT/benches/inc/circulator.inc
.include $ROOT/benches/inc/held.inc

* two tones in series in every tx leg; 0.1414 V a leg is -10 dBm a tone, 0.3166 V is -3 dBm
.param alower=0.1414 aupper=0.1414
rtx_p tx_p emf_p 50
rtx_n tx_n emf_n 50
vtx1_p emf_p tone_p sin(0 {alower} {189*fm/64})
vtx2_p tone_p 0 sin(0 {aupper} {190*fm/64})
vtx1_n emf_n tone_n sin(0 {-alower} {189*fm/64})
vtx2_n tone_n 0 sin(0 {-aupper} {190*fm/64})
rant_p ant_p 0 50
rant_n ant_n 0 50
rrx_p rx_p 0 50
rrx_n rx_n 0 50

.control
set wr_singlescale
set wr_vecnames
save emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
let tstop = 15n + 64*tmc

* two tones at -10 and at -3 dBm, then the upper tone alone at -3 dBm for the floor at the product bins
foreach run 1 2 3
  if $run = 1
    set name = low
    alterparam alower = 0.1414
    alterparam aupper = 0.1414
  end
  if $run = 2
    set name = high
    alterparam alower = 0.3166
    alterparam aupper = 0.3166
  end
  if $run = 3
    set name = one
    alterparam alower = 0
    alterparam aupper = 0.3166
  end
  reset
  tran $&tstepc $&tstop 0 5p
  rusage time
  linearize
  wrdata ip_{$name}.dat emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
  destroy all
end
.endc
.end
