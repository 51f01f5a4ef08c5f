.subckt seq_cosim en clk_i rx_on div_run drv_en ready vdd vss

* pin loads
* Each input drives a kit buffer, so its source sees a cell's gate load, and the
* bridge reads a clean edge one buffer delay later.
xen_pin en_buffered en vdd vss sg13g2_buf_1
xclk_pin clk_buffered clk_i vdd vss sg13g2_buf_1

* input bridges at mid-vdd
ben_mid en_mid 0 v = v(en_buffered, vss) - 0.5 * v(vdd, vss)
bclk_mid clk_mid 0 v = v(clk_buffered, vss) - 0.5 * v(vdd, vss)
ainput [en_mid clk_mid] [en_digital clk_digital] seq_input
.model seq_input adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

* rtl
* make seq-vvp builds the file, and signoff writes the project root for $ROOT
* in included files as in the deck. Icarus starts once in an ngspice process, so
* a deck holding seq_cosim may run one transient only; a second finds no ports.
artl [en_digital clk_digital] [rx_on_digital div_run_digital drv_en_digital ready_digital] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq.vvp"] delay=1p

* output bridges scaled to the supply
aoutput [rx_on_digital div_run_digital drv_en_digital ready_digital]
+ [rx_on_level div_run_level drv_en_level ready_level] seq_output
.model seq_output dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=20p t_fall=20p
brx_on rx_on_drive vss v = v(rx_on_level) * v(vdd, vss)
bdiv_run div_run_drive vss v = v(div_run_level) * v(vdd, vss)
bdrv_en drv_en_drive vss v = v(drv_en_level) * v(vdd, vss)
bready ready_drive vss v = v(ready_level) * v(vdd, vss)

* output drivers
xrx_on rx_on rx_on_drive vdd vss sg13g2_buf_2
xdiv_run div_run div_run_drive vdd vss sg13g2_buf_2
xdrv_en drv_en drv_en_drive vdd vss sg13g2_buf_2
xready ready ready_drive vdd vss sg13g2_buf_2

.ends seq_cosim

.subckt seq_hold div_pulse rx_on div_run drv_en ready vdd vss

* held outputs
xhigh high vdd vss sg13g2_tiehi
xrx_on rx_on high vdd vss sg13g2_buf_2
xdrv_en drv_en high vdd vss sg13g2_buf_2
xready ready high vdd vss sg13g2_buf_2

* divider release
* div_pulse must start low and rise after the operating point, so that the
* divider's latches leave reset on a real edge.
xdiv_run div_run div_pulse vdd vss sg13g2_buf_2

.ends seq_hold
