dipring ring_nodes: conductance and capacitance of each ring-node pin at 2.45 GHz, switches held off
.param at_tx_p=0 at_tx_n=0 at_ant_p=0 at_ant_n=0 at_rx_p=0 at_rx_n=0 at_s1_p=0 at_s1_n=0 at_m_p=0 at_m_n=0
.param at_s2_p=0 at_s2_n=0

xdut tx_p tx_n ant_p ant_n rx_p rx_n s1_p s1_n m_p m_n s2_p s2_n i ib q qb drv_en vdd vdrv 0 rfcore

* supplies; every phase low, so the drivers hold all eight switches off
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdrv}
ven drv_en 0 {vdd}
vi i 0 0
vib ib 0 0
vq q 0 0
vqb qb 0 0

* one pin driven at a time, every other pin at ac ground
vtx_p tx_p 0 dc 0 ac {at_tx_p}
vtx_n tx_n 0 dc 0 ac {at_tx_n}
vant_p ant_p 0 dc 0 ac {at_ant_p}
vant_n ant_n 0 dc 0 ac {at_ant_n}
vrx_p rx_p 0 dc 0 ac {at_rx_p}
vrx_n rx_n 0 dc 0 ac {at_rx_n}
vs1_p s1_p 0 dc 0 ac {at_s1_p}
vs1_n s1_n 0 dc 0 ac {at_s1_n}
vm_p m_p 0 dc 0 ac {at_m_p}
vm_n m_n 0 dc 0 ac {at_m_n}
vs2_p s2_p 0 dc 0 ac {at_s2_p}
vs2_n s2_n 0 dc 0 ac {at_s2_n}

* the switches stay off, so the core is linear and a small-signal sweep is valid here
.control
set pins = ( tx_p tx_n ant_p ant_n rx_p rx_n s1_p s1_n m_p m_n s2_p s2_n )
foreach pin $pins
  alterparam at_{$pin} = 1
  reset
  ac lin 1 2.45e9 2.45e9
  let y = -i(v{$pin})
  let g_us = 1e6*real(y)
  let c_ff = 1e15*imag(y)/(2*pi*2.45e9)
  echo "g_{$pin}_us = $&g_us"
  echo "c_{$pin}_ff = $&c_ff"
  alterparam at_{$pin} = 0
  destroy all
end
.endc
.end
