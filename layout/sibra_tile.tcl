# SIBRA bit cell tile
#
# The tile is 10.08 x 5.38 um. Devices and wiring are drawn in a core frame 8.68 um wide
# that sits 0.70 um in from the tile's sides, while the MIM plates sit at the tile's
# sides. The left half holds the q side and the right half the qb side, drawn as its
# mirror image.
#
# Wiring on a storage node stays when the MIM is removed, so it lowers the retention gain.
# The 1.64 um gap between the plates keeps their coupling low, and TopMetal1 covers only
# a band over both TopVia1 fields and a neck down to the VSS island, 0.60 um clear of the
# MIM edges beside it (MIM.e). The plates are centred in the tile's height, 0.78 um from
# those of the rows above and below in the array, since a plate 0.12 um from the tile's
# edge coupled 0.82 fF into the plate of the mirrored row.
# In the array the tile is mirrored in x on odd columns and in y on odd rows, so that
# rails, wells, taps and the VSS island are shared along every tile edge.

set core_width 8.68
set core_shift 0.70
set tile_width [expr {$core_width + 2 * $core_shift}]
set tile_height 5.38

# MIM and plate
set mim_width 2.80
set mim_height 3.40
set mim_enclosure 0.60
set via_enclosure 0.58
set plate_bottom [expr {($tile_height - $mim_height) / 2 - $mim_enclosure}]

# Map a tile box to the array frame
proc tile_box {x0 y0 x1 y1} {
    global tile_origin tile_flip tile_width tile_height
    lassign $tile_origin ox oy
    lassign $tile_flip fx fy
    if {$fx} {
        set nx0 [expr {$ox + $tile_width - $x1}]
        set nx1 [expr {$ox + $tile_width - $x0}]
    } else {
        set nx0 [expr {$ox + $x0}]
        set nx1 [expr {$ox + $x1}]
    }
    if {$fy} {
        set ny0 [expr {$oy + $tile_height - $y1}]
        set ny1 [expr {$oy + $tile_height - $y0}]
    } else {
        set ny0 [expr {$oy + $y0}]
        set ny1 [expr {$oy + $y1}]
    }
    box values [format %.3fum $nx0] [format %.3fum $ny0] [format %.3fum $nx1] [format %.3fum $ny1]
}

# Paint one box in the tile's frame
proc tile_outer {layer x0 y0 x1 y1} {
    tile_box $x0 $y0 $x1 $y1
    paint $layer
}

# Paint a box and its mirror image about the tile's centre line
proc tile_outer_pair {layer x0 y0 x1 y1} {
    global tile_width
    tile_outer $layer $x0 $y0 $x1 $y1
    tile_outer $layer [expr {$tile_width - $x1}] $y0 [expr {$tile_width - $x0}] $y1
}

# Paint one box in the core's frame, which sits in the middle of the tile
proc tile_paint {layer x0 y0 x1 y1} {
    global core_shift
    tile_outer $layer [expr {$x0 + $core_shift}] $y0 [expr {$x1 + $core_shift}] $y1
}

# Paint a core box and its mirror image
proc tile_pair {layer x0 y0 x1 y1} {
    global core_width
    tile_paint $layer $x0 $y0 $x1 $y1
    tile_paint $layer [expr {$core_width - $x1}] $y0 [expr {$core_width - $x0}] $y1
}

# Set the frame of the tile whose lower left corner is at (x, y)
proc tile_frame {x y flip_x flip_y} {
    global tile_origin tile_flip
    set tile_origin [list $x $y]
    set tile_flip [list $flip_x $flip_y]
}

# Draw one tile
proc draw_tile {x y flip_x flip_y} {
    global tile_width tile_height mim_width mim_height mim_enclosure via_enclosure plate_bottom
    tile_frame $x $y $flip_x $flip_y
    set w $tile_width
    set h $tile_height

    # Draw the N-well and both ties
    tile_outer nwell 0 2.90 $w $h
    tile_paint psd 3.80 0 4.88 0.34
    tile_pair psc 3.90 0.11 4.06 0.27
    tile_paint nsd 3.80 4.76 4.88 5.06
    tile_pair nsc 3.90 4.83 4.06 4.99

    # Draw the pull-down and access diffusion
    tile_paint ndiff 2.67 0.90 6.01 1.10
    tile_paint ndiff 3.36 0.90 5.32 1.20
    tile_pair ndiff 2.67 0.90 2.97 1.20
    tile_pair ndc 2.74 0.97 2.90 1.13
    tile_pair ndc 3.43 0.97 3.59 1.13
    tile_paint ndc 4.26 0.97 4.42 1.13

    # Draw the pull-up diffusion
    tile_paint pdiff 3.36 3.60 5.32 3.75
    tile_pair pdiff 3.36 3.60 3.66 3.90
    tile_paint pdiff 4.19 3.60 4.49 3.90
    tile_pair pdc 3.43 3.67 3.59 3.83
    tile_paint pdc 4.26 3.67 4.42 3.83

    # Draw the inverter gates and their cross-coupling contacts
    tile_pair poly 3.89 0.72 4.02 3.93
    tile_paint poly 3.805 2.00 4.105 2.30
    tile_paint pc 3.875 2.07 4.035 2.23
    tile_paint poly 4.575 2.60 4.875 2.90
    tile_paint pc 4.645 2.67 4.805 2.83

    # Draw the access gates and their wordline contacts
    tile_pair poly 3.10 0.72 3.23 1.80
    tile_pair poly 2.20 1.50 3.23 1.80
    tile_pair pc 2.27 1.57 2.43 1.73

    # Route Metal1: rails, storage nodes, cross-coupling and bitline stubs
    tile_outer m1 0 0 $w 0.36
    tile_outer m1 0 4.71 $w $h
    tile_paint m1 4.24 0.30 4.44 1.18
    tile_paint m1 4.24 3.62 4.44 4.75
    tile_pair m1 3.41 0.55 3.61 3.88
    tile_pair m1 3.39 0.55 3.63 0.85
    tile_paint m1 3.825 2.05 5.27 2.25
    tile_paint m1 3.41 2.65 4.855 2.85
    tile_pair m1 1.00 0.95 2.95 1.15
    tile_pair m1 0.95 0.90 1.27 1.20
    tile_pair m1 2.20 1.45 2.50 1.85
    tile_pair m1 0.30 4.75 0.60 5.25

    # Route Metal2: bitlines, VDDA and VSS straps, via landings
    tile_pair m2 0.98 0 1.24 $h
    tile_pair m2 2.20 1.40 2.50 1.90
    tile_pair m2 3.38 0.35 3.64 0.95
    tile_paint m2 4.14 0 4.54 $h
    tile_pair m2 0.30 0 0.60 $h

    # Route Metal3: wordline and via landings
    tile_outer m3 0 1.45 $w 1.85
    tile_pair m3 3.38 0.35 3.64 0.95
    tile_paint m3 4.14 0 4.54 0.80

    # Route Metal4: via landings
    tile_pair m4 3.38 0.35 3.64 0.95
    tile_paint m4 4.14 0 4.54 0.80

    # Stack the vias
    tile_pair via1 1.01 0.95 1.21 1.15
    tile_pair via1 2.25 1.55 2.45 1.75
    tile_pair via2 2.25 1.55 2.45 1.75
    foreach via {via1 via2 via3 via4} {
        tile_pair $via 3.41 0.60 3.61 0.80
    }
    foreach via {via1 via2 via3} {
        tile_paint $via 4.24 0.12 4.44 0.32
    }
    tile_pair via1 0.35 4.90 0.55 5.10
    tile_paint via4 4.24 0.11 4.44 0.31

    # Place the MIM, its TopVia1 field and its plate
    set mim_x0 0.82
    set mim_x1 [expr {$mim_x0 + $mim_width}]
    set mim_y0 [expr {$plate_bottom + $mim_enclosure}]
    set mim_y1 [expr {$mim_y0 + $mim_height}]
    set field_y0 [expr {$mim_y0 + $via_enclosure}]
    set field_y1 [expr {$mim_y1 - $via_enclosure}]

    # Draw the bottom plates on Metal5 with their via tabs, and the VSS island
    tile_outer_pair m5 [expr {$mim_x0 - $mim_enclosure}] $plate_bottom \
        [expr {$mim_x1 + $mim_enclosure}] [expr {$mim_y1 + $mim_enclosure}]
    tile_pair m5 3.26 0.55 3.66 1.26
    tile_paint m5 4.03 0 4.65 0.94

    # Draw the VSS band and neck on TopMetal1, its TopVia1 and both MIM capacitors
    tile_outer m6 [expr {$mim_x0 + $via_enclosure}] $field_y0 [expr {$w - $mim_x0 - $via_enclosure}] $field_y1
    tile_paint m6 3.52 0 5.16 $field_y0
    tile_paint via5 4.03 0.32 4.65 0.94
    tile_outer_pair mimcap $mim_x0 $mim_y0 $mim_x1 $mim_y1
    tile_outer_pair mimcc [expr {$mim_x0 + $via_enclosure}] $field_y0 [expr {$mim_x1 - $via_enclosure}] $field_y1
}

# Label one port on a layer, in the array frame
proc port_label {name layer x0 y0 x1 y1} {
    global core_shift
    tile_box [expr {$x0 + $core_shift}] $y0 [expr {$x1 + $core_shift}] $y1
    label $name c $layer
    port make
}

# Draw rows x columns tiles, mirrored in x on odd columns and in y on odd rows, with
# the bitlines labelled on row 0, the wordlines on column 0 and the rails on the first tile
proc draw_array {rows columns} {
    global tile_width tile_height
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            draw_tile [expr {$column * $tile_width}] [expr {$row * $tile_height}] \
                [expr {$column % 2}] [expr {$row % 2}]
        }
    }

    # Label the bitlines and wordlines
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

    # Label the rails
    tile_frame 0 0 0 0
    port_label VDDA m1 1.60 4.71 2.20 5.38
    port_label VSS m1 1.60 0 2.20 0.36
}
