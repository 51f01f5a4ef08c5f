* clock receiver start-up from rx_on, divider as its load
.param fclk=2.45e9*2/3 ton=5n tstop=70n
.csparam fclk={fclk}
.csparam ton={ton}
.csparam tstop={tstop}
.csparam vsup={vdd}

* 0 dBm from 50 ohm
vsrc src 0 sin(0 0.6325 {fclk})
rsrc src clk_in 50

* supplies and controls
vvdd vdd 0 {vdd}
vrx rx 0 pwl(0 0 {ton-50p} 0 {ton+50p} {vdd})
rrx rx rx_on 100
vrun run 0 pwl(0 0 1.9n 0 2.1n {vdd})
rrun run div_run 100

xrx clk_in rx_on clk clkb vdd 0 clkrx
xdiv clk clkb div_run i ib q qb vdd 0 qdiv

* route, driver input and tap input on every phase
cclk clk 0 5f
cclkb clkb 0 5f
ci i 0 34f
cib ib 0 34f
cq q 0 34f
cqb qb 0 34f

.control
save clk rx_on vvdd#branch
tran 10p $&tstop
let vmid = vsup/2
let tper = 1/fclk

* duty over the last five periods
let ta = tstop - 6.5*tper
meas tran r1 when v(clk)=vmid rise=1 td=$&ta > /dev/null
meas tran f1 when v(clk)=vmid fall=1 td=$&r1 > /dev/null
meas tran f2 when v(clk)=vmid fall=2 td=$&r1 > /dev/null
meas tran f3 when v(clk)=vmid fall=3 td=$&r1 > /dev/null
meas tran f4 when v(clk)=vmid fall=4 td=$&r1 > /dev/null
meas tran f5 when v(clk)=vmid fall=5 td=$&r1 > /dev/null
meas tran r6 when v(clk)=vmid rise=5 td=$&r1 > /dev/null
let duty_pct = 100*(f1+f2+f3+f4+f5-5*r1-10*tper)/(r6-r1)

* swing and duty of every period after rx_on
let high = v(clk) gt vmid
meas tran tx when v(rx_on)=vmid rise=1 > /dev/null
let t0 = tx
let last_bad = tx
while t0 + tper < tstop
  let t1 = t0 + tper
  meas tran hmax max v(clk) from=$&t0 to=$&t1 > /dev/null
  meas tran hmin min v(clk) from=$&t0 to=$&t1 > /dev/null
  meas tran hint integ high from=$&t0 to=$&t1 > /dev/null
  let d = hint/tper
  if hmax < 0.9*vsup or hmin > 0.1*vsup or d < 0.45 or d > 0.55
    let last_bad = t1
  end
  let t0 = t1
end
let startup_ns = (last_bad - tx)*1e9

meas tran ivdd avg vvdd#branch from=$&r1 to=$&r6 > /dev/null
let power_mw = -ivdd*vsup*1e3
print startup_ns duty_pct power_mw
.endc
.end
