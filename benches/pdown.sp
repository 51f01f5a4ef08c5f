dipring pdown: whole-macro supply current with en low, vdd and vdrv equal and split
.include $ROOT/spice/ring.spice
.include $ROOT/spice/clocks.spice
.include $ROOT/spice/dipring.spice
.include $ROOT/build/seq/seq_cells.spice

.param fm={2.45e9/3} svdd={vdd} svdrv={vdrv}
.csparam svddc={vdd}
.csparam tclk={1/(2*fm)}
.csparam svdrvc={vdrv}

xdut tx_p tx_n ant_p ant_n rx_p rx_n clk_in rx_on div_run drv_en clk_i vdd vdrv 0 dipring_analog
xseq en clk_i rx_on div_run drv_en ready vdd 0 seq_cells

vvdd vdd 0 {svdd}
vvdrv vdrv 0 {svdrv}
ven en 0 0

* clock left running at the input
rclk clk_in clk_emf 50
vclk clk_emf 0 sin(0 0.6325 {2*fm})

rtx_p tx_p 0 50
rtx_n tx_n 0 50
rant_p ant_p 0 50
rant_n ant_n 0 50
rrx_p rx_p 0 50
rrx_n rx_n 0 50

.control
save i(vvdd) i(vvdrv)
set currents = ""
foreach pair 0 1 2
  set label = equal
  if $pair = 1
    alterparam svdd = 1.08
    alterparam svdrv = 1.32
    set label = vdd_low
  end
  if $pair = 2
    alterparam svdd = 1.32
    alterparam svdrv = 1.08
    set label = vdrv_low
  end
  reset

  * whole clock periods, since the running clock puts a ripple of some 15 uA on vdd
  tran 50p 40n
  let from = 40n - 40*tclk
  meas tran ivdd avg i(vvdd) from=$&from to=40n
  meas tran ivdrv avg i(vvdrv) from=$&from to=40n
  let total_ua = -1e6*(ivdd + ivdrv)
  echo "current_{$label}_ua = $&total_ua"
  set currents = ( $currents $&total_ua )
  destroy all
end

* worst case as a number, not as a string
compose cases values $currents
let worst = vecmax(cases)
echo "current_ua = $&worst"
.endc
.end
