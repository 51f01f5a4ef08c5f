dipring model_core: switch conductance and ring-node capacitances of the core, phases held
.param vcm=0 ph=1 a_tx_p=0 a_tx_n=0 a_ant_p=0 a_ant_n=0 a_rx_p=0 a_rx_n=0
.param a_s1_p=0 a_s1_n=0 a_m_p=0 a_m_n=0 a_s2_p=0 a_s2_n=0 step=0
.csparam vdrvc={vdrv}

xcore tx_p tx_n ant_p ant_n rx_p rx_n s1_p s1_n m_p m_n s2_p s2_n i ib q qb drv_en vdd vdrv 0 rfcore

vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdrv}
ven drv_en 0 {vdd}

* ph=1 closes the straight pairs, ph=0 the cross pairs
vi i 0 {ph*vdd}
vq q 0 {ph*vdd}
vib ib 0 {(1-ph)*vdd}
vqb qb 0 {(1-ph)*vdd}

* every ring pin from its own source at the common-mode voltage; tx_p and rx_p carry the dc step
vcm cm 0 {vcm}
vtx_p tx_p cm dc {step} ac {a_tx_p}
vtx_n tx_n cm dc 0 ac {a_tx_n}
vant_p ant_p cm dc 0 ac {a_ant_p}
vant_n ant_n cm dc 0 ac {a_ant_n}
vrx_p rx_p cm dc {step} ac {a_rx_p}
vrx_n rx_n cm dc 0 ac {a_rx_n}
vs1_p s1_p cm dc 0 ac {a_s1_p}
vs1_n s1_n cm dc 0 ac {a_s1_n}
vm_p m_p cm dc 0 ac {a_m_p}
vm_n m_n cm dc 0 ac {a_m_n}
vs2_p s2_p cm dc 0 ac {a_s2_p}
vs2_n s2_n cm dc 0 ac {a_s2_n}

.control
set wr_singlescale
set wr_vecnames
let top = vdrvc + 0.1

* admittance at the carrier, one pin driven a run, in both phase states
foreach state 1 0
  alterparam ph = $state
  foreach pin tx_p tx_n ant_p ant_n rx_p rx_n s1_p s1_n m_p m_n s2_p s2_n
    alterparam a_{$pin} = 1
    reset
    ac lin 1 2.45e9 2.45e9
    wrdata ac_{$state}_{$pin}.dat i(vtx_p) i(vtx_n) i(vant_p) i(vant_n) i(vrx_p) i(vrx_n) i(vs1_p) i(vs1_n) i(vm_p) i(vm_n) i(vs2_p) i(vs2_n)
    alterparam a_{$pin} = 0
    destroy all
  end
end

* conductance against common mode from steps of +-1 mV at tx_p and rx_p
foreach state 1 0
  alterparam ph = $state
  foreach step 1m -1m
    alterparam step = $step
    reset
    dc vcm -0.5 $&top 0.01
    wrdata dc_{$state}_{$step}.dat i(vtx_p) i(vrx_p) v(xcore.gq) v(xcore.gi) v(xcore.gqb) v(xcore.gib)
    destroy all
  end
end
.endc
.end
