dipring iip3 level: TX to ANT two tones at 189 and 190 of fm/64 at one level, then the upper tone alone
.include $ROOT/spice/ring.spice
.include $ROOT/spice/clocks.spice
.include $ROOT/spice/dipring.spice
.include $ROOT/spice/seq.spice
.include $ROOT/benches/inc/circulator.inc
.include $ROOT/benches/inc/held.inc

* 0.4472 V a leg is 0 dBm a tone from 50 ohm
.param level_dbm=-3 sim_reltol=1e-5 lower_on=1
.param level_decades={level_dbm/20}
.param aupper={0.4472*pwr(10, level_decades)} alower={lower_on*aupper}
.csparam reltolc={sim_reltol}
.include $ROOT/benches/inc/tones.inc

.control
set wr_singlescale
set wr_vecnames
save emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
* the window is the last 64 Tm. 15 ns of settling alone left a skirt around the tone 15 dB above the floor
* that a later window shows, so 16 Tm more are simulated ahead of it.
let tstop = 15n + 80*tmc

* reset restores the deck's options, so the tighter reltol is set after it
foreach pass 1 2
  if $pass = 1
    set name = two
  end
  if $pass = 2
    set name = one
    alterparam lower_on = 0
  end
  reset
  option reltol=$&reltolc
  tran $&tstepc $&tstop 0 5p
  rusage time
  linearize
  wrdata ip_{$name}.dat emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
  destroy all
end
.endc
.end
