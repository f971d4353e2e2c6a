# SIBRA-64 controller constraints

# Keep the name clk_period, which the platform reads from this file for synthesis
set clk_period 20.0
create_clock -name CLK -period $clk_period [get_ports CLK]

# Group the ports
# CLK_WL is a leaf of the clock tree, so it takes no output budget of the data outputs.
set inputs [all_inputs -no_clocks]
set outputs [get_ports {AR[*] EN COL[*] DW[*] WEN ISO RET READY}]

# Drive every input, CLK included, through the 100 ohm source of the macro benches
set_drive 0.1 [all_inputs]

# Inputs change 0.2 ns after CLK at the earliest, where the macro benches launch them, and
# the microcontroller that drives them in the product gets half the period to launch.
set_input_delay -clock CLK -min 0.2 $inputs
set_input_delay -clock CLK -max [expr {$clk_period / 2}] $inputs

# The macro uses the outputs only while WLEN is high, which starts 0.9 ns after CLK rises at
# slow in the access budget (flip-flop and WLEN) and ends when CLK falls, so every output
# must settle within 0.9 ns of CLK and may change right at CLK.
set_output_delay -clock CLK -max [expr {$clk_period - 0.9}] $outputs
set_output_delay -clock CLK -min 0.0 $outputs

# Load the outputs with the wiring and gates of the macro. COL and WEN run across the 64
# columns to the eight slices, 645 um at about 0.2 fF/um plus eight slices' gates, four times
# the wire of sibra's 161 um lines.
set_load 0.15 [get_ports {COL[*] WEN}]
set_load 0.02 [get_ports {AR[*] EN DW[*] ISO RET READY CLK_WL}]
