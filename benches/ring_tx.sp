dipring ring_tx: TX to ANT loss and TX to RX isolation at the centre (three carrier phases) and both band edges
.include $ROOT/spice/lattice.spice
.include $ROOT/spice/nonrecip.spice
.include $ROOT/spice/ring.spice
.include $ROOT/spice/clocks.spice
.include $ROOT/spice/dipring.spice
.include $ROOT/spice/seq.spice
.include $ROOT/benches/inc/circulator.inc
.include $ROOT/benches/inc/held.inc
.include $ROOT/benches/inc/drive_tx.inc
.param atx=0.4472

.control
set wr_singlescale
set wr_vecnames
save emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n xdut.gi xdut.gq i(vvdd) i(vvdrv)

* centre, three carrier phases
foreach th 000 120 240
  alterparam theta = $th
  reset
  tran $&tstepc 25n 0 5p
  rusage time
  if $th = 000
    let from = 25n - 8*tmc
    meas tran ivdd avg i(vvdd) from=$&from to=25n > /dev/null
    meas tran ivdrv avg i(vvdrv) from=$&from to=25n > /dev/null
    let power_mw = -1000*(ivdd*vddc + ivdrv*vdrvc)
    let half = vdrvc/2
    meas tran i_rise when v(xdut.gi)=$&half rise=15 > /dev/null
    meas tran i_fall when v(xdut.gi)=$&half fall=15 > /dev/null
    meas tran i_next when v(xdut.gi)=$&half rise=16 > /dev/null
    meas tran q_rise when v(xdut.gq)=$&half rise=15 > /dev/null
    meas tran q_fall when v(xdut.gq)=$&half fall=15 > /dev/null
    meas tran q_next when v(xdut.gq)=$&half rise=16 > /dev/null
    let i_high = i_fall - i_rise
    if i_high < 0
      let i_high = i_high + (i_next - i_rise)
    end
    let q_high = q_fall - q_rise
    if q_high < 0
      let q_high = q_high + (q_next - q_rise)
    end
    let duty_i_pct = 100*i_high/(i_next - i_rise)
    let duty_q_pct = 100*q_high/(q_next - q_rise)
    let iq_spacing_ps = 1e12*(q_rise - i_rise)
    if iq_spacing_ps < 0
      let iq_spacing_ps = iq_spacing_ps + 1e12*tmc
    end
    echo "power_mw = $&power_mw"
    echo "duty_i_pct = $&duty_i_pct"
    echo "duty_q_pct = $&duty_q_pct"
    echo "iq_spacing_ps = $&iq_spacing_ps"
  end
  linearize
  wrdata tx_c{$th}.dat emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
  destroy all
end

* band edges, one tone each, on the f0 = fm/49 grid
alterparam theta = 0
foreach bin 144 149
  if $bin = 144
    alterparam ftx = 2.4e9
  else
    alterparam ftx = 2.48333333333e9
  end
  reset
  tran $&tstepc 75n 0 5p
  rusage time
  linearize
  wrdata tx_e{$bin}.dat emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
  destroy all
end
.endc
.end
