yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/seq/seq_cells.v

read_liberty -lib $liberty

# the clock gate and the enable filter become kit cells
read_slang --blackboxed-module seq_clock_gate --blackboxed-module seq_enable_filter rtl/seq.sv
hierarchy -check -top seq
techmap -map rtl/seq_cells_map.v seq
hierarchy -check -top seq

synth -top seq
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# rx_on would otherwise be a bare wire from div_run
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
tee -o [file rootname $output].stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
