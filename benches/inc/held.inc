* circulator with the sequencer outputs held

xdut tx_p tx_n ant_p ant_n rx_p rx_n clk_in rx_on div_run drv_en clk_i vdd vdrv 0 dipring_analog

* sequencer outputs held, divider released by a real pulse
vdivp div_pulse 0 pulse(0 {vdd} {tdiv} 50p 50p 1 2)
xhold div_pulse rx_on div_run drv_en ready vdd 0 seq_hold
