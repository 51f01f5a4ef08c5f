dipring iip3: TX to ANT third-order intercept from two tones at 189 and 190 of fm/64, at two levels
.include $ROOT/spice/ring.spice
.include $ROOT/spice/clocks.spice
.include $ROOT/spice/dipring.spice
.include $ROOT/spice/seq.spice
.include $ROOT/benches/inc/circulator.inc
.include $ROOT/benches/inc/held.inc

* 0.4472 V a leg is 0 dBm a tone from 50 ohm. -9 and -3 dBm are the pair of the level sweep nearest a slope
* of 3. reltol 1e-4 lifted the products by 8 to 10 dB at -12 dBm and by about 1 dB at -3 dBm.
.param low_dbm=-9 high_dbm=-3 sim_reltol=1e-5 drive_high=0 lower_on=1
.param low_decades={low_dbm/20} high_decades={high_dbm/20}
.param aupper={0.4472*pwr(10, drive_high ? high_decades : low_decades)} alower={lower_on*aupper}
.csparam reltolc={sim_reltol}
.include $ROOT/benches/inc/tones.inc

.control
set wr_singlescale
set wr_vecnames
save emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
* the window is the last 64 Tm. 15 ns of settling alone left a skirt around the tone 15 dB above the floor
* that a later window shows, so 16 Tm more are simulated ahead of it.
let tstop = 15n + 80*tmc

* two tones at the low and the high level, then the upper tone alone at the low level for the floor. reset
* restores the deck's options, so the tighter reltol is set after it.
foreach pass 1 2 3
  if $pass = 1
    set name = low
  end
  if $pass = 2
    set name = high
    alterparam drive_high = 1
  end
  if $pass = 3
    set name = one
    alterparam drive_high = 0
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
