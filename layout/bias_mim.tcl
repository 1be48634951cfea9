# Bias MIM block

source [file join [file dirname [info script]] wiring.tcl]

# Draw mim_block and return its pin rectangles
proc draw_bias_mim {} {
    set saved_units [units]
    set saved_snap [snap]
    puts "bias_mim: generating the unit"

    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10]

    load mim_block
    select top cell
    edit
    units internal
    snap internal

    # Internal units of 5 nm, at the core's pitch. Offsets are read from the
    # generator's unit: plate 11.86 um x 10.4 um, bottom-plate strip 0.48 um wide
    # at its right edge, 10.28 um tall.
    set pitch_x 2620
    set pitch_y 2500
    set half_x 1186
    set half_y 1040
    set origin_x $half_x
    set origin_y 1400
    set strip {1086 1182 1028}
    set stub {-246 -46 900}
    set bar {-1260 -1160}
    set via_x 940
    set via_y -800

    # Columns of units, each with one top-plate net
    set columns {{n1 8} {n1 8} {vcm 8} {vcm 2}}

    puts "bias_mim: placing [llength $columns] columns"
    set spans [dict create]
    set rows_used 0
    for {set column 0} {$column < [llength $columns]} {incr column} {
        lassign [lindex $columns $column] net rows
        set rows_used [expr {max($rows_used, $rows)}]
        set cx [expr {$origin_x + $column * $pitch_x}]
        set stub_x1 [expr {$cx + [lindex $stub 0]}]
        set stub_x2 [expr {$cx + [lindex $stub 1]}]

        # Place the units
        for {set row 0} {$row < $rows} {incr row} {
            box values 0 0 0 0
            getcell $unit child 0 0 parent $cx [expr {$origin_y + $row * $pitch_y}]
            identify xc${column}_$row
        }

        # Join top plates down the column and into the net's bar
        set low [expr {$origin_y + [lindex $bar 0]}]
        for {set row 0} {$row < $rows} {incr row} {
            set cy [expr {$origin_y + $row * $pitch_y}]
            wiring_paint metal4 $stub_x1 $low $stub_x2 [expr {$cy - [lindex $stub 2]}]
            set low [expr {$cy + [lindex $stub 2]}]
        }

        # Join bottom plates along the strip
        set top_y [expr {$origin_y + ($rows - 1) * $pitch_y + [lindex $strip 2]}]
        wiring_paint metal4 [expr {$cx + [lindex $strip 0]}] [expr {$origin_y - [lindex $strip 2]}] \
            [expr {$cx + [lindex $strip 1]}] $top_y

        # Drop the bottom row's plate to the vss rail on metal2, clear of the MiM (capm.8)
        set x [expr {$cx + $via_x}]
        set y [expr {$origin_y + $via_y}]
        wiring_paint via2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
        wiring_paint metal2 [expr {$x - 40}] 0 [expr {$x + 40}] [expr {$y + 40}]

        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $stub_x1)}] [expr {max($x2, $stub_x2)}]]
        } else {
            dict set spans $net [list $stub_x1 $stub_x2]
        }
    }

    # Paint the top-plate bars below the array. They pass under the bottom-plate
    # strips' ends with 0.66 um to spare.
    set bar_y1 [expr {$origin_y + [lindex $bar 0]}]
    set bar_y2 [expr {$origin_y + [lindex $bar 1]}]
    set pins [dict create]
    dict for {net span} $spans {
        lassign $span x1 x2
        wiring_paint metal4 $x1 $bar_y1 $x2 $bar_y2
        dict set pins $net [list metal4 [expr {$x2 - 200}] 0 $x2 100]
        wiring_paint metal4 [expr {$x2 - 200}] 0 $x2 $bar_y2
    }

    # Run the vss rail along the bottom edge
    set last_x [expr {$origin_x + ([llength $columns] - 1) * $pitch_x}]
    set rail_x1 [expr {$origin_x + $via_x - 40}]
    set rail_x2 [expr {$last_x + $via_x + 40}]
    wiring_paint metal2 $rail_x1 0 $rail_x2 100

    # Tap the substrate under both ends of the rail, so the block's extraction ties it to vss
    foreach cx [list [expr {$rail_x1 + 100}] [expr {$rail_x2 - 100}]] {
        wiring_paint psubdiff [expr {$cx - 100}] 0 [expr {$cx + 100}] 100
        wiring_paint locali [expr {$cx - 100}] 0 [expr {$cx + 100}] 100
        wiring_paint psubdiffcont [expr {$cx - 80}] 33 [expr {$cx + 80}] 67
        wiring_paint mcon [expr {$cx - 80}] 33 [expr {$cx + 80}] 67
        wiring_paint metal1 [expr {$cx - 92}] 15 [expr {$cx + 92}] 85
        wiring_paint via1 [expr {$cx - 26}] 24 [expr {$cx + 26}] 76
    }
    dict set pins vss [list metal2 [expr {$rail_x2 - 100}] 0 $rail_x2 100]

    set width [expr {$last_x + $half_x}]
    set height [expr {$origin_y + ($rows_used - 1) * $pitch_y + $half_y}]
    dict set pins bbox [list 0 0 $width $height]

    select clear
    units {*}$saved_units
    snap $saved_snap
    puts "bias_mim: done"
    return $pins
}
