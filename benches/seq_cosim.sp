seq_cosim wake-up proof: sequencer RTL through d_cosim on a real clock at fm

.include $ROOT/spice/seq.spice

.param fm=816.6667meg
.param tm={1/fm}
.param edge=50p

* supplies
vseq vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* clock at fm from a 50 ohm pulse source through a kit inverter
vclock clock_source 0 pulse(0 {vdd} 0 {edge} {edge} {tm/2-edge} {tm})
rclock clock_source clock_in 50
xclock clk_i clock_in vdd_bench 0 sg13g2_inv_2

* en rising at 5 ns, clear of the clock edges
ven en_source 0 pwl(0 0 4.95n 0 5.05n {vdd})
ren en_source en_in 50
xen en en_in vdd_bench 0 sg13g2_buf_1

xseq en clk_i rx_on div_run drv_en ready vdd 0 seq_cosim

* next-stage loads, estimated
* receiver header gate, divider reset gates, four drivers and the header, pad buffer
crx_on rx_on 0 20f
cdiv_run div_run 0 10f
cdrv_en drv_en 0 50f
cready ready 0 10f

.control
save en clk_i rx_on drv_en ready
tran 10p 80n

let half = 0.5 * v(en)[length(v(en)) - 1]
meas tran t_en when v(en)=$&half rise=1
meas tran t_rx_on when v(rx_on)=$&half rise=1
meas tran t_drv_en when v(drv_en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_clock_first when v(clk_i)=$&half rise=1
meas tran t_clock_last when v(clk_i)=$&half rise=61

* rising clk_i edges after en, up to the edge that raised each output
let period = (t_clock_last - t_clock_first) / 60
let edges_en = floor((t_en - t_clock_first) / period)
let rx_on_ns = (t_rx_on - t_en) * 1e9
let drv_en_ns = (t_drv_en - t_en) * 1e9
let ready_ns = (t_ready - t_en) * 1e9
let cycles_to_drv_en = floor((t_drv_en - t_clock_first) / period) - edges_en
let cycles_to_ready = floor((t_ready - t_clock_first) / period) - edges_en
let clock_period_ns = period * 1e9
print rx_on_ns drv_en_ns ready_ns cycles_to_drv_en cycles_to_ready clock_period_ns
.endc

.end
