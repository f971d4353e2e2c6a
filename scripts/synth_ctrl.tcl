# Controller synthesis to SG13G2 standard cells

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/ctrl/sibra_ctrl_gates.v
file mkdir build/ctrl

# Read the cells and the design
# read_slang puts the ports in another order, so the plain reader is used.
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/sibra_ctrl.sv
yosys hierarchy -check -top sibra_ctrl

# Generic synthesis
yosys synth -top sibra_ctrl -flatten

# Map flip-flops and logic
yosys dfflibmap -liberty $liberty
yosys opt
yosys abc -liberty $liberty
yosys opt_clean

# Tie constants and replace assigns
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys check -assert -noinit -mapped

# Report and write
yosys tee -o build/ctrl/sibra_ctrl_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $output
puts "synth_ctrl: wrote $output"
