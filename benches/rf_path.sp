dipring rf_path: pin-to-pin resistance of the eight switch paths of the drawn core, against the schematic's quads
.include $ROOT/build/xschem/swquad.spice
.param vforce=5m
.param on_q=0 on_qb=0 on_i=0 on_ib=0 at_tx_p=0 at_tx_n=0 at_rx_p=0 at_rx_n=0

xdut tx_p tx_n ant_p ant_n rx_p rx_n s1_p s1_n m_p m_n s2_p s2_n i ib q qb drv_en vdd vdrv 0 rfcore

* supplies and phases; the core's drivers hold the chosen gates at vdrv
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdrv}
ven drv_en 0 {vdd}
vi i 0 {on_i*vdd}
vib ib 0 {on_ib*vdd}
vq q 0 {on_q*vdd}
vqb qb 0 {on_qb*vdd}

* ring nodes at their dc level, the path's tx or rx pin a few mV above it
vtx_p tx_p 0 {at_tx_p*vforce}
vtx_n tx_n 0 {at_tx_n*vforce}
vrx_p rx_p 0 {at_rx_p*vforce}
vrx_n rx_n 0 {at_rx_n*vforce}
vs1_p s1_p 0 0
vs1_n s1_n 0 0
vs2_p s2_p 0 0
vs2_n s2_n 0 0
vant_p ant_p 0 0
vant_n ant_n 0 0
vm_p m_p 0 0
vm_n m_n 0 0

* the schematic's quads with no wiring, gates at vdrv
xref_q ref_tx_p ref_tx_n ref_s1_p ref_s1_n ref_gq ref_gqb 0 swquad
xref_i ref_rx_p ref_rx_n ref_s2_p ref_s2_n ref_gi ref_gib 0 swquad
vref_gq ref_gq 0 {on_q*vdrv}
vref_gqb ref_gqb 0 {on_qb*vdrv}
vref_gi ref_gi 0 {on_i*vdrv}
vref_gib ref_gib 0 {on_ib*vdrv}
vref_tx_p ref_tx_p 0 {at_tx_p*vforce}
vref_tx_n ref_tx_n 0 {at_tx_n*vforce}
vref_rx_p ref_rx_p 0 {at_rx_p*vforce}
vref_rx_n ref_rx_n 0 {at_rx_n*vforce}
vref_s1_p ref_s1_p 0 0
vref_s1_n ref_s1_n 0 0
vref_s2_p ref_s2_p 0 0
vref_s2_n ref_s2_n 0 0

.control
set paths = ( tx_straight_p tx_straight_n tx_cross_p tx_cross_n rx_straight_p rx_straight_n rx_cross_p rx_cross_n )
set phases = ( on_q on_q on_qb on_qb on_i on_i on_ib on_ib )
set gates = ( gq gq gqb gqb gi gi gib gib )
set drives = ( tx_p tx_n tx_p tx_n rx_p rx_n rx_p rx_n )
set sinks = ( s1_p s1_n s1_n s1_p s2_p s2_n s2_n s2_p )
set wires = ""
let k = 0
foreach path $paths
  let k = k + 1
  set phase = $phases[$&k]
  set gate = $gates[$&k]
  set drive = $drives[$&k]
  set sink = $sinks[$&k]
  alterparam $phase = 1
  alterparam at_{$drive} = 1
  reset
  op
  let gate_v = v(xdut.{$gate})
  let r_core = (v({$drive}) - v({$sink}))/i(v{$sink})
  let r_schematic = (v(ref_{$drive}) - v(ref_{$sink}))/i(vref_{$sink})
  let r_wire = r_core - r_schematic
  echo "gate_{$path}_v = $&gate_v"
  echo "r_{$path}_ohm = $&r_core"
  echo "r_schematic_{$path}_ohm = $&r_schematic"
  echo "r_wire_{$path}_ohm = $&r_wire"
  set wires = ( $wires $&r_wire )
  alterparam $phase = 0
  alterparam at_{$drive} = 0
  destroy all
end

* worst as a number, not as a string
compose all_wires values $wires
let worst = vecmax(all_wires)
echo "r_wire_max_ohm = $&worst"
.endc
.end
