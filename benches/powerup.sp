dipring powerup: supplies ramped from 0 V with en held low, sequencer outputs and supply current after
.include $ROOT/spice/ring.spice
.include $ROOT/spice/clocks.spice
.include $ROOT/spice/dipring.spice
.include $ROOT/build/seq/seq_cells.spice

* 100 ns is ten times the slowest time constant that a supply drives, the
* receiver's input bias (20 kohm into 0.5 pF); the rails behind the off headers
* move only by leakage, on any ramp
.param fclk={2*2.45e9/3} ramp=100n vdd_start=0 vdrv_start=0
.csparam fclk={fclk}
.csparam ramp={ramp}
.csparam vsup={vdd}

xdut tx_p tx_n ant_p ant_n rx_p rx_n clk_in rx_on div_run drv_en clk_i vdd vdrv 0 dipring_analog
xseq en clk_i rx_on div_run drv_en ready vdd 0 seq_cells

* supplies, one rising edge each
vvdd vdd 0 pulse(0 {vdd} {vdd_start} {ramp} 1n 1 2)
vvdrv vdrv 0 pulse(0 {vdrv} {vdrv_start} {ramp} 1n 1 2)
ven en 0 0

* clock running at the input from the start
rclk clk_in clk_emf 50
vclk clk_emf 0 sin(0 0.6325 {fclk})

rtx_p tx_p 0 50
rtx_n tx_n 0 50
rant_p ant_p 0 50
rant_n ant_n 0 50
rrx_p rx_p 0 50
rrx_n rx_n 0 50

.control
save v(rx_on) v(div_run) v(drv_en) v(ready) i(vvdd) i(vvdrv)
let half = vsup/2
set worst_rx_on = -1e9
set worst_div_run = -1e9
set worst_drv_en = -1e9
set worst_ready = -1e9
set worst_high = 0
set worst_current = -1e9

foreach case 0 1
  set label = together
  let settled = ramp
  if $case = 1
    set label = vdrv_first
    alterparam vdd_start = $&ramp
    let settled = 2*ramp
  end
  let tstop = settled + 40n
  let from = settled + 10n

  * the clock at clk_in puts about 15 uA peak of displacement current on vdd,
  * so the idle current is a mean over many whole clock periods
  let tavg = tstop - 40/fclk

  * no operating point: every node starts at 0 V
  reset
  tran 50p $&tstop uic

  * a failed measure keeps the value it had, so each starts out of range
  let peak_rx_on = -1e9
  let peak_div_run = -1e9
  let peak_drv_en = -1e9
  let peak_ready = -1e9
  let ivdd = 1
  let ivdrv = 1
  meas tran peak_rx_on max v(rx_on) from=$&from to=$&tstop > /dev/null
  meas tran peak_div_run max v(div_run) from=$&from to=$&tstop > /dev/null
  meas tran peak_drv_en max v(drv_en) from=$&from to=$&tstop > /dev/null
  meas tran peak_ready max v(ready) from=$&from to=$&tstop > /dev/null
  meas tran ivdd avg i(vvdd) from=$&tavg to=$&tstop > /dev/null
  meas tran ivdrv avg i(vvdrv) from=$&tavg to=$&tstop > /dev/null
  if peak_rx_on < -1 or peak_div_run < -1 or peak_drv_en < -1 or peak_ready < -1 or ivdd > 0.5 or ivdrv > 0.5
    echo "powerup: a measure did not run in case $label"
    quit 1
  end

  let rx_on_mv = 1e3*peak_rx_on
  let div_run_mv = 1e3*peak_div_run
  let drv_en_mv = 1e3*peak_drv_en
  let ready_mv = 1e3*peak_ready
  let high = (peak_rx_on gt half) + (peak_div_run gt half) + (peak_drv_en gt half) + (peak_ready gt half)
  let current_ua = -1e6*(ivdd + ivdrv)
  echo "rx_on_{$label}_mv = $&rx_on_mv"
  echo "div_run_{$label}_mv = $&div_run_mv"
  echo "drv_en_{$label}_mv = $&drv_en_mv"
  echo "ready_{$label}_mv = $&ready_mv"
  echo "outputs_high_{$label} = $&high"
  echo "current_{$label}_ua = $&current_ua"

  * worst so far, kept in variables because destroy clears the vectors
  let worst = max($worst_rx_on, rx_on_mv)
  set worst_rx_on = $&worst
  let worst = max($worst_div_run, div_run_mv)
  set worst_div_run = $&worst
  let worst = max($worst_drv_en, drv_en_mv)
  set worst_drv_en = $&worst
  let worst = max($worst_ready, ready_mv)
  set worst_ready = $&worst
  let worst = max($worst_high, high)
  set worst_high = $&worst
  let worst = max($worst_current, current_ua)
  set worst_current = $&worst
  destroy all
end

echo "rx_on_mv = $worst_rx_on"
echo "div_run_mv = $worst_div_run"
echo "drv_en_mv = $worst_drv_en"
echo "ready_mv = $worst_ready"
echo "outputs_high = $worst_high"
echo "current_ua = $worst_current"

* the power-up rule holds only with every output low and the power-down current
if $worst_high > 0 or $worst_current > 4
  echo "powerup: an output is high or the supply current is over 4 uA"
  quit 1
end
.endc
.end
