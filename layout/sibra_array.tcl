# SIBRA 16 x 16 array

source [file join [file dirname [info script]] sibra_tile.tcl]
set out [lindex $argv end]

# Draw and label the tiles
drc off
load sibra_array -force
draw_array 16 16
puts "sibra_array: drew 16 x 16 tiles"

# Write the GDS
select top cell
puts "sibra_array: box [box values]"
gds write $out
quit -noprompt
