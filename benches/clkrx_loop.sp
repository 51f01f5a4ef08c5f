* loop gain of the receiver self-bias
vsrc src 0 dc 0
rsrc src clk_in 50
vvdd vdd 0 {vdd}
vrx rx_on 0 {vdd}
vrun div_run 0 {vdd}

xrx clk_in rx_on clk clkb vdd 0 clkrx
xdiv clk clkb div_run i ib q qb vdd 0 qdiv
cclk clk 0 4f
cclkb clkb 0 4f
ci i 0 12f
cib ib 0 12f
cq q 0 12f
cqb qb 0 12f

* test currents into the receiver input and its first-stage output
iin 0 xrx.in1 dc 0 ac 1
iout 0 xrx.x1 dc 0 ac 0

.control
op
let g = 1/@n.xrx.xr2.nr1[r_ac]
ac dec 40 1e3 1e11
let zii = v(xrx.in1)
let zoi = v(xrx.x1)
alter @iin[acmag] = 0
alter @iout[acmag] = 1
ac dec 40 1e3 1e11
let zio = v(xrx.in1)
let zoo = v(xrx.x1)
let zii = ac1.zii
let zoi = ac1.zoi
let g = op1.g

* admittances without the feedback resistor, then the loop opened at its output end
let det = zii*zoo - zio*zoi
let yii = zoo/det - g
let yio = -zio/det + g
let yoi = -zoi/det + g
let yoo = zii/det - g
let gain = yoi/yoo
let loop = gain*g/(yii + g - yio*gain)
let loopmag = mag(loop)
let loopdeg = cph(loop)*180/pi
meas ac ugf_hz when loopmag=1 fall=1
meas ac phase_deg find loopdeg at=ugf_hz
let pm_deg = 180 + phase_deg
let dc_gain = loopmag[0]
print pm_deg ugf_hz dc_gain
.endc
.end
