dipring model_clock: gate waveforms of both switch quads behind the clock chain
.include $ROOT/spice/clocks.spice
.param fclk=2.45e9*2/3
.include $ROOT/benches/inc/clock_core.inc

* receiver and divider released at 1 ns, drivers at 10 ns
vrx rx 0 pwl(0 0 0.9n 0 1.1n {vdd})
vrun run 0 pwl(0 0 0.9n 0 1.1n {vdd})
ven en 0 pwl(0 0 9.9n 0 10.1n {vdd})

.control
set wr_singlescale
set wr_vecnames
save xcore.gi xcore.gib xcore.gq xcore.gqb xcore.vdrv_sw clk_i drv_en
tran 1p 30n 0 5p

* a 1 ps step for the edge times
linearize
wrdata gates.dat xcore.gi xcore.gib xcore.gq xcore.gqb xcore.vdrv_sw clk_i drv_en
.endc
.end
