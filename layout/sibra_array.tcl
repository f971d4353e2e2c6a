# SIBRA 16 x 16 array

source [file join [file dirname [info script]] sibra_tile.tcl]
set out [lindex $argv end]
set rows 16
set columns 16

# Draw the tiles, mirrored on odd rows and columns
drc off
load sibra_array -force
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        draw_tile [expr {$column * $tile_width}] [expr {$row * $tile_height}] \
            [expr {$column % 2}] [expr {$row % 2}]
    }
}
puts "sibra_array: drew $rows x $columns tiles"

# Label the bitlines on row 0 and the wordlines on column 0
for {set column 0} {$column < $columns} {incr column} {
    tile_frame [expr {$column * $tile_width}] 0 [expr {$column % 2}] 0
    port_label BL$column m2 0.98 2.50 1.24 2.80
}
for {set column 0} {$column < $columns} {incr column} {
    tile_frame [expr {$column * $tile_width}] 0 [expr {$column % 2}] 0
    port_label BLB$column m2 7.44 2.50 7.70 2.80
}
for {set row 0} {$row < $rows} {incr row} {
    tile_frame 0 [expr {$row * $tile_height}] 0 [expr {$row % 2}]
    port_label WL$row m3 0 1.45 0.40 1.85
}

# Label the rails on row 0, column 0
tile_frame 0 0 0 0
port_label VDDA m1 1.60 4.71 2.20 5.38
port_label VSS m1 1.60 0 2.20 0.36

# Write the GDS
select top cell
puts "sibra_array: box [box values]"
gds write $out
quit -noprompt
