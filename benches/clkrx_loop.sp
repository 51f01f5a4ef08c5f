* loop gain of the receiver self-bias, opened at the feedback resistor
vsrc src 0 dc 0
rsrc src clk_in 50
vvdd vdd 0 {vdd}
vrx rx_on 0 {vdd}
vrun div_run 0 {vdd}

xrx clk_in rx_on clk clkb vdd 0 clkrx
xdiv clk clkb div_run i ib q qb vdd 0 qdiv

* without a signal the cross-coupled pairs behind stage 1 settle balanced or latched.
* large inductors hold them balanced at DC only, as they are on average in operation,
* because a latched pair with its input at trip couples x1 to the gated rail.
lbala xrx.a1 xrx.b1 1e9
lbalc clk clkb 1e9

* route, driver input and tap input on every phase
cclk clk 0 5f
cclkb clkb 0 5f
ci i 0 34f
cib ib 0 34f
cq q 0 34f
cqb qb 0 34f

* the feedback resistor sits inside the leaf, so the loop is opened by calculation.
* two test currents give the impedance matrix of in1 and x1, and taking the resistor out
* of its inverse leaves the return ratio of a large-L break at the resistor's x1 end.
iin 0 xrx.in1 dc 0 ac 1
iout 0 xrx.x1 dc 0 ac 0

.control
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

* the gates draw no DC current, so at the lowest frequency the only conductance
* between in1 and x1 is the resistor's own
let det = zii*zoo - zio*zoi
let g = real(zio[0]/det[0])

* admittances without the resistor, then the return ratio
let yii = zoo/det - g
let yio = -zio/det + g
let yoi = -zoi/det + g
let yoo = zii/det - g
let gain = yoi/yoo
let loop = gain*g/(yii + g - yio*gain)
let loopmag = mag(loop)
let loopdeg = cph(loop)*180/pi
meas ac ugf_hz when loopmag=1 fall=1 > /dev/null
meas ac phase_deg find loopdeg at=ugf_hz > /dev/null
let pm_deg = 180 + phase_deg
let dc_gain = loopmag[0]
print pm_deg ugf_hz dc_gain
.endc
.end
