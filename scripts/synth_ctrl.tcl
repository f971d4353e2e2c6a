# Controller synthesis to SG13G2 standard cells

# Take the top from CTRL_TOP: sibra_ctrl, or a macro's own top around it (sibra64_ctrl)
set top sibra_ctrl
if {[info exists ::env(CTRL_TOP)] && $::env(CTRL_TOP) ne ""} {
  set top $::env(CTRL_TOP)
}
set sources [list rtl/sibra_ctrl.sv]
if {$top ne "sibra_ctrl"} {
  lappend sources rtl/$top.sv
}
foreach source $sources {
  if {![file exists $source]} {
    error "synth_ctrl: $source is missing"
  }
}
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/ctrl/${top}_gates.v
file mkdir build/ctrl

# Read the cells and the design
# read_slang puts the ports in another order, so the plain reader is used.
yosys read_liberty -lib $liberty
foreach source $sources {
  yosys read_verilog -sv $source
}
yosys hierarchy -check -top $top

# Generic synthesis
yosys synth -top $top -flatten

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
yosys tee -o build/ctrl/${top}_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $output
puts "synth_ctrl: wrote $output"
