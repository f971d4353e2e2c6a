# SIBRA bit cell

source [file join [file dirname [info script]] sibra_tile.tcl]
set out [lindex $argv end]

# Draw the tile
drc off
load sibra_bitcell -force
draw_tile 0 0 0 0

# Label the ports
port_label BL m2 0.98 2.50 1.24 2.80
port_label BLB m2 7.44 2.50 7.70 2.80
port_label WL m3 0 1.45 0.40 1.85
port_label VDDA m1 1.60 4.71 2.20 5.38
port_label VSS m1 1.60 0 2.20 0.36

# Write the GDS
select top cell
puts "sibra_bitcell: box [box values]"
gds write $out
quit -noprompt
