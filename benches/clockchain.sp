* clock chain into both switch quads
.include $ROOT/spice/clocks.spice
.param fclk=2.45e9*2/3 tstop=30n ncyc=4
.csparam fclk={fclk}
.csparam tstop={tstop}
.csparam ncyc={ncyc}
.csparam vsup={vdd}
.csparam vdrive={vdrv}

.include $ROOT/benches/inc/clock_core.inc
vrx rx 0 {vdd}
ven en 0 {vdd}
vrun run 0 pwl(0 0 0.9n 0 1.1n {vdd})

.control
save i xcore.gi xcore.gib xcore.gq xcore.gqb vvdd#branch vvdrv#branch
tran 10p $&tstop
let tm = 2/fclk
let vmid = vdrive/2
let tstart = tstop - (ncyc + 1.5)*tm
meas tran t0 when v(xcore.gi)=vmid rise=1 td=$&tstart > /dev/null

* rising crossings over ncyc periods, ideal offsets removed
* an overlap is the time per period that both gates of a pair sit above mid-rail,
* negative when both sit below it
let sumi = 0
let sumib = 0
let sumq = 0
let sumqb = 0
let ovi = 0
let ovq = 0
let highi = 0
let highq = 0
let k = 0
while k < ncyc
  let ta = t0 + k*tm - 0.1*tm
  meas tran r when v(xcore.gi)=vmid rise=1 td=$&ta > /dev/null
  meas tran f when v(xcore.gi)=vmid fall=1 td=$&r > /dev/null
  meas tran rb when v(xcore.gib)=vmid rise=1 td=$&r > /dev/null
  meas tran fb when v(xcore.gib)=vmid fall=1 td=$&rb > /dev/null
  let sumi = sumi + r
  let sumib = sumib + rb - tm/2
  let highi = highi + f - r
  let ovi = ovi + (f - rb) + (fb - r - tm)
  meas tran r when v(xcore.gq)=vmid rise=1 td=$&r > /dev/null
  meas tran f when v(xcore.gq)=vmid fall=1 td=$&r > /dev/null
  meas tran rb when v(xcore.gqb)=vmid rise=1 td=$&r > /dev/null
  meas tran fb when v(xcore.gqb)=vmid fall=1 td=$&rb > /dev/null
  let sumq = sumq + r - tm/4
  let sumqb = sumqb + rb - 3*tm/4
  let highq = highq + f - r
  let ovq = ovq + (f - rb) + (fb - r - tm)
  let k = k + 1
end
let mean = (sumi + sumib + sumq + sumqb)/4
let skew_i_ps = (sumi - mean)/ncyc*1e12
let skew_ib_ps = (sumib - mean)/ncyc*1e12
let skew_q_ps = (sumq - mean)/ncyc*1e12
let skew_qb_ps = (sumqb - mean)/ncyc*1e12
let top = max(max(skew_i_ps, skew_ib_ps), max(skew_q_ps, skew_qb_ps))
let bottom = min(min(skew_i_ps, skew_ib_ps), min(skew_q_ps, skew_qb_ps))
let spread_ps = top - bottom
let overlap_i_ps = ovi/ncyc*1e12
let overlap_q_ps = ovq/ncyc*1e12
let duty_i_pct = 100*highi/(ncyc*tm)
let duty_q_pct = 100*highq/(ncyc*tm)

* delay from the core's I pin to its gate, mean of both edges
meas tran ri when v(i)=vsup/2 rise=1 td=$&t0 > /dev/null
meas tran rg when v(xcore.gi)=vmid rise=1 td=$&ri > /dev/null
meas tran fi when v(i)=vsup/2 fall=1 td=$&ri > /dev/null
meas tran fg when v(xcore.gi)=vmid fall=1 td=$&fi > /dev/null
let delay_i_ps = (rg - ri + fg - fi)/2*1e12

* supply power over whole periods
let tp = t0 + ncyc*tm
meas tran ivdd avg vvdd#branch from=$&t0 to=$&tp > /dev/null
meas tran ivdrv avg vvdrv#branch from=$&t0 to=$&tp > /dev/null
let power_vdd_mw = -ivdd*vsup*1e3
let power_vdrv_mw = -ivdrv*vdrive*1e3

* gate edges, 10 to 90%, over the same periods
* every time is cleared before its measure, so one that fails leaves an edge out of range
let low = 0.1*vdrive
let high = 0.9*vdrive
let rise_sum = 0
let fall_sum = 0
let imbalance = 0
let missed = 0
foreach gate gi gib gq gqb
  let rise_gate = 0
  let fall_gate = 0
  let k = 0
  while k < ncyc
    let ta = t0 + k*tm - 0.1*tm
    let rise_start = 0
    let rise_end = 0
    let fall_start = 0
    let fall_end = 0
    meas tran rise_start when v(xcore.$gate)=low rise=1 td=$&ta > /dev/null
    meas tran rise_end when v(xcore.$gate)=high rise=1 td=$&rise_start > /dev/null
    meas tran fall_start when v(xcore.$gate)=high fall=1 td=$&ta > /dev/null
    meas tran fall_end when v(xcore.$gate)=low fall=1 td=$&fall_start > /dev/null
    let rise_time = rise_end - rise_start
    let fall_time = fall_end - fall_start
    if (rise_time <= 0) | (rise_time > tm/2) | (fall_time <= 0) | (fall_time > tm/2)
      let missed = missed + 1
    end
    let rise_gate = rise_gate + rise_time
    let fall_gate = fall_gate + fall_time
    let k = k + 1
  end
  let rise_sum = rise_sum + rise_gate
  let fall_sum = fall_sum + fall_gate
  if missed = 0
    let gap = 200*abs(rise_gate - fall_gate)/(rise_gate + fall_gate)
    if gap > imbalance
      let imbalance = gap
    end
    let rise_ps = rise_gate/ncyc*1e12
    let fall_ps = fall_gate/ncyc*1e12
    echo "rise_{$gate}_ps = $&rise_ps"
    echo "fall_{$gate}_ps = $&fall_ps"
  end
end
let gate_rise_ps = rise_sum/(4*ncyc)*1e12
let gate_fall_ps = fall_sum/(4*ncyc)*1e12
let gate_edge_imbalance_pct = imbalance

print skew_i_ps skew_ib_ps skew_q_ps skew_qb_ps spread_ps
print overlap_i_ps overlap_q_ps duty_i_pct duty_q_pct delay_i_ps power_vdd_mw power_vdrv_mw
if missed > 0
  echo "clockchain: $&missed gate edges not found"
else
  print gate_rise_ps gate_fall_ps gate_edge_imbalance_pct
end
.endc
.end
