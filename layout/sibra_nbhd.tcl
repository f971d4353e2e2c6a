# SIBRA 3 x 3 neighbourhood

source [file join [file dirname [info script]] sibra_tile.tcl]
set out [lindex $argv end]

# Draw a corner of the array: the centre tile is mirrored in both axes, as every tile
# of an odd row and column is
drc off
load sibra_nbhd -force
draw_array 3 3
puts "sibra_nbhd: drew 3 x 3 tiles"

# Write the GDS
select top cell
puts "sibra_nbhd: box [box values]"
gds write $out
quit -noprompt
