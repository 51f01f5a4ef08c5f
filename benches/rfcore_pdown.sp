dipring rfcore_pdown: the drawn core's supply current with drv_en low, vdd and vdrv equal and split

.param svdd={vdd} svdrv={vdrv}

xdut tx_p tx_n ant_p ant_n rx_p rx_n s1_p s1_n m_p m_n s2_p s2_n i ib q qb drv_en vdd vdrv 0 rfcore

vvdd vdd 0 {svdd}
vvdrv vdrv 0 {svdrv}

* phases as the divider holds them in reset, drv_en low
xlow low vdd 0 sg13g2_tielo
xhigh high vdd 0 sg13g2_tiehi
xi i low vdd 0 sg13g2_buf_1
xq q low vdd 0 sg13g2_buf_1
xib ib high vdd 0 sg13g2_buf_1
xqb qb high vdd 0 sg13g2_buf_1
xen drv_en low vdd 0 sg13g2_buf_1

* ring nodes at the ports' and coils' dc level
rtx_p tx_p 0 50
rtx_n tx_n 0 50
rant_p ant_p 0 50
rant_n ant_n 0 50
rrx_p rx_p 0 50
rrx_n rx_n 0 50
rs1_p s1_p 0 50
rs1_n s1_n 0 50
rm_p m_p 0 50
rm_n m_n 0 50
rs2_p s2_p 0 50
rs2_n s2_n 0 50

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
  tran 50p 20n
  meas tran ivdd avg i(vvdd) from=15n to=20n
  meas tran ivdrv avg i(vvdrv) from=15n to=20n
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
