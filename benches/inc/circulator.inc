* frequency plan, supplies and clock of the circulator benches

.param fcarrier=2.45e9 fm={fcarrier/3} tm={1/fm} fin={3*fm} tstep={tm/128}
.param aripple=0 ftx={fin} theta=0 tdiv=2n
.csparam vddc={vdd}
.csparam vdrvc={vdrv}
.csparam tmc={tm}
.csparam tstepc={tstep}

* supplies
vvdd vdd 0 {vdd}
vvdrv vdrv ripple {vdrv}
vripple ripple 0 pulse({-aripple/2} {aripple/2} {tdiv} 100p 100p {32*tm-100p} {64*tm})

* clock at 2 fm, 0 dBm from 50 ohm
rclk clk_in clk_emf 50
vclk clk_emf 0 sin(0 0.6325 {2*fm})
