* dipring: the circulator with its clock chain, and the whole macro with the sequencer

.subckt dipring_analog tx_p tx_n ant_p ant_n rx_p rx_n clk_in rx_on div_run drv_en clk_i vdd vdrv vss
xclocks clk_in rx_on div_run i ib q qb clk_i vdd vss clocks
xring tx_p tx_n ant_p ant_n rx_p rx_n i ib q qb drv_en vdd vdrv vss ring

.ends dipring_analog

.subckt dipring tx_p tx_n ant_p ant_n rx_p rx_n clk_in en ready vdd vdrv vss
xanalog tx_p tx_n ant_p ant_n rx_p rx_n clk_in rx_on div_run drv_en clk_i vdd vdrv vss dipring_analog
xseq en clk_i rx_on div_run drv_en ready vdd vss seq_cosim
.ends dipring
