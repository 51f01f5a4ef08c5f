dipring ring_tx: TX to ANT loss and TX to RX isolation at the centre (four carrier phases) and both band edges
.include $ROOT/spice/ring.spice
.include $ROOT/spice/clocks.spice
.include $ROOT/spice/dipring.spice
.include $ROOT/spice/seq.spice
.include $ROOT/benches/inc/circulator.inc
.include $ROOT/benches/inc/held.inc
.include $ROOT/benches/inc/drive_tx.inc
.include $ROOT/benches/inc/steps.inc
.param atx=0.4472 edges=1
.csparam edgesc={edges}

* stepped emf, scaled with rsource to keep 0 dBm available
etx_p emf_p 0 carrier 0 {atx*sqrt(rsource/50)}
etx_n emf_n 0 carrier 0 {-atx*sqrt(rsource/50)}

.control
set wr_singlescale
set wr_vecnames
save emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n i(vvdd) i(vvdrv)
save xdut.xring.xcore.gi xdut.xring.xcore.gib xdut.xring.xcore.gq xdut.xring.xcore.gqb

* centre phases, then the band edges unless edges = 0
let tstop = end_centre
if edgesc > 0
  let tstop = end_edges
end
tran $&tstepc $&tstop 0 5p
rusage time

* power and gate timing in the first centre window
let from = end_first - 8*tmc
meas tran ivdd avg i(vvdd) from=$&from to=$&end_first > /dev/null
meas tran ivdrv avg i(vvdrv) from=$&from to=$&end_first > /dev/null
let power_mw = -1000*(ivdd*vddc + ivdrv*vdrvc)
let half = vdrvc/2
meas tran i_rise when v(xdut.xring.xcore.gi)=$&half rise=15 > /dev/null
meas tran i_fall when v(xdut.xring.xcore.gi)=$&half fall=15 > /dev/null
meas tran i_next when v(xdut.xring.xcore.gi)=$&half rise=16 > /dev/null
meas tran q_rise when v(xdut.xring.xcore.gq)=$&half rise=15 > /dev/null
meas tran q_fall when v(xdut.xring.xcore.gq)=$&half fall=15 > /dev/null
meas tran q_next when v(xdut.xring.xcore.gq)=$&half rise=16 > /dev/null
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

* gate edges, 10 to 90%; a measure that fails keeps the value set before it, so the edge is left out
let low = 0.1*vdrvc
let high = 0.9*vdrvc
let rise_sum = 0
let fall_sum = 0
let imbalance = 0
let missed = 0
foreach gate gi gib gq gqb
  let rise = 0
  let fall = 0
  meas tran rise trig v(xdut.xring.xcore.$gate) val=$&low rise=15 targ v(xdut.xring.xcore.$gate) val=$&high rise=15 > /dev/null
  meas tran fall trig v(xdut.xring.xcore.$gate) val=$&high fall=15 targ v(xdut.xring.xcore.$gate) val=$&low fall=15 > /dev/null
  if (rise <= 0) | (fall <= 0)
    let missed = missed + 1
  end
  let rise_sum = rise_sum + rise
  let fall_sum = fall_sum + fall
  let gap = 200*abs(rise - fall)/(rise + fall)
  if gap > imbalance
    let imbalance = gap
  end
  let rise_ps = 1e12*rise
  let fall_ps = 1e12*fall
  echo "rise_{$gate}_ps = $&rise_ps"
  echo "fall_{$gate}_ps = $&fall_ps"
end
let gate_rise_ps = 2.5e11*rise_sum
let gate_fall_ps = 2.5e11*fall_sum
if missed > 0
  echo "ring_tx: $&missed gate edges not found"
else
  echo "gate_rise_ps = $&gate_rise_ps"
  echo "gate_fall_ps = $&gate_fall_ps"
  echo "gate_edge_imbalance_pct = $&imbalance"
end
linearize
wrdata tx_steps.dat emf_p emf_n tx_p tx_n ant_p ant_n rx_p rx_n
.endc
.end
