# Bias resistor array

source [file join [file dirname [info script]] wiring.tcl]

# Paint a via1 centred on x y, with its metal1 and metal2 pads
proc bias_res_via1 {x y} {
    wiring_paint metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    wiring_paint metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    wiring_paint via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# Tie a unit end to the guard ring beside it on metal1
proc bias_res_tie {x1 x2 ring_x y} {
    wiring_paint metal1 $x1 [expr {$y - 100}] $x2 [expr {$y + 100}]
    wiring_paint mcon [expr {$ring_x - 17}] [expr {$y - 50}] [expr {$ring_x + 17}] [expr {$y + 50}]
}

# Draw res_block and return its pin rectangles
proc draw_bias_res {} {
    set saved_units [units]
    set saved_snap [snap]
    puts "bias_res: generating the array"

    # Fifteen units in one guard ring, a dummy at each end
    set length 100
    set array [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w 0.35 l $length nx 15]

    load res_block
    select top cell
    edit
    units internal
    snap internal

    # Internal units of 5 nm. Offsets are read from the generator's output for
    # w 0.35 nx 15: unit pitch 0.83 um, end pads 0.25 um wide ending 2.05 um past
    # half the length, ring contacts 0.17 um wide at 6.465 um. Every offset along
    # the units is taken from half their length, so they follow the length.
    set half_length [expr {$length * 100}]
    set pitch 166
    set half_pad 25
    set pad_top [expr {$half_length + 410}]
    set ring_x 1310
    set well_x 1363
    set array_x $well_x
    set array_y [expr {$half_length + 900}]
    box values 0 0 0 0
    getcell $array child 0 0 parent $array_x $array_y
    identify xres

    # Ends and tracks, as offsets from the array centre
    set via_y [expr {$half_length + 200}]
    set near [list [expr {$half_length + 450}] [expr {$half_length + 520}]]
    set far [list [expr {$half_length + 590}] [expr {$half_length + 660}]]
    set jog [list [expr {-$half_length - 800}] [expr {-$half_length - 736}]]
    set bottom [expr {-$half_length - 900}]

    # Units 2 4 7 10 12 form the bias chain and the rest the cm_bias chain, so both
    # groups share the centroid at unit 7. Each join is listed as its units and side.
    set bias_top {{2 4} {7 10}}
    set bias_bottom {{4 7} {10 12}}
    set cm_top {{3 5} {6 8} {9 11}}
    set cm_bottom {{1 3} {5 6} {8 9} {11 13}}

    set x [lmap unit {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
        expr {$array_x + ($unit - 7) * $pitch}
    }]

    # Join bias ends at the top on metal1, just past the pads
    set y1 [expr {$array_y + [lindex $near 0]}]
    set y2 [expr {$array_y + [lindex $near 1]}]
    foreach pair $bias_top {
        lassign $pair a b
        foreach unit $pair {
            wiring_paint metal1 [expr {[lindex $x $unit] - $half_pad}] [expr {$array_y + $pad_top - 10}] \
                [expr {[lindex $x $unit] + $half_pad}] $y2
        }
        wiring_paint metal1 [expr {[lindex $x $a] - $half_pad}] $y1 [expr {[lindex $x $b] + $half_pad}] $y2
    }

    # Join cm_bias ends at the top on metal2, above the metal1 track
    set y1 [expr {$array_y + [lindex $far 0]}]
    set y2 [expr {$array_y + [lindex $far 1]}]
    foreach pair $cm_top {
        lassign $pair a b
        foreach unit $pair {
            bias_res_via1 [lindex $x $unit] [expr {$array_y + $via_y}]
            wiring_paint metal2 [expr {[lindex $x $unit] - 32}] [expr {$array_y + $via_y}] \
                [expr {[lindex $x $unit] + 32}] $y2
        }
        wiring_paint metal2 [expr {[lindex $x $a] - 32}] $y1 [expr {[lindex $x $b] + 32}] $y2
    }

    # Join cm_bias ends at the bottom on metal1, vcm included
    set y1 [expr {$array_y - [lindex $near 1]}]
    set y2 [expr {$array_y - [lindex $near 0]}]
    foreach pair $cm_bottom {
        lassign $pair a b
        foreach unit $pair {
            wiring_paint metal1 [expr {[lindex $x $unit] - $half_pad}] $y1 \
                [expr {[lindex $x $unit] + $half_pad}] [expr {$array_y - $pad_top + 10}]
        }
        wiring_paint metal1 [expr {[lindex $x $a] - $half_pad}] $y1 [expr {[lindex $x $b] + $half_pad}] $y2
    }

    # Join bias ends at the bottom on metal2
    set y1 [expr {$array_y - [lindex $far 1]}]
    set y2 [expr {$array_y - [lindex $far 0]}]
    foreach pair $bias_bottom {
        lassign $pair a b
        foreach unit $pair {
            bias_res_via1 [lindex $x $unit] [expr {$array_y - $via_y}]
            wiring_paint metal2 [expr {[lindex $x $unit] - 32}] $y1 \
                [expr {[lindex $x $unit] + 32}] [expr {$array_y - $via_y}]
        }
        wiring_paint metal2 [expr {[lindex $x $a] - 32}] $y1 [expr {[lindex $x $b] + 32}] $y2
    }

    # Tie the dummies and the two chain ends at vss to the ring
    set left_ring [expr {$array_x - $ring_x}]
    set right_ring [expr {$array_x + $ring_x}]
    set edge_left [expr {$array_x - $ring_x - 30}]
    set edge_right [expr {$array_x + $ring_x + 30}]
    foreach y [list [expr {$array_y + $via_y}] [expr {$array_y - $via_y}]] {
        bias_res_tie $edge_left [expr {[lindex $x 0] + $half_pad}] $left_ring $y
    }
    bias_res_tie [expr {[lindex $x 12] - $half_pad}] $edge_right $right_ring [expr {$array_y + $via_y}]
    bias_res_tie [expr {[lindex $x 14] - $half_pad}] $edge_right $right_ring [expr {$array_y - $via_y}]

    # Take icm from unit 1's top end over the left dummy to the bottom edge
    set icm_x [lindex $x 0]
    set unit_x [lindex $x 1]
    set y [expr {$array_y + $via_y}]
    bias_res_via1 $unit_x $y
    wiring_paint metal2 [expr {$icm_x - 32}] [expr {$y - 32}] [expr {$unit_x + 32}] [expr {$y + 32}]
    wiring_paint metal2 [expr {$icm_x - 32}] [expr {$array_y + [lindex $jog 0]}] \
        [expr {$icm_x + 32}] [expr {$y + 32}]

    # Take vcm down from its metal1 join, and vr from unit 2's bottom end
    set vcm_x [lindex $x 1]
    set track_y [expr {$array_y - ([lindex $near 0] + [lindex $near 1]) / 2}]
    bias_res_via1 $vcm_x $track_y
    wiring_paint metal2 [expr {$vcm_x - 32}] [expr {$array_y + [lindex $jog 0]}] \
        [expr {$vcm_x + 32}] $track_y
    set vr_x [lindex $x 2]
    bias_res_via1 $vr_x [expr {$array_y - $via_y}]
    wiring_paint metal2 [expr {$vr_x - 32}] [expr {$array_y + [lindex $jog 0]}] \
        [expr {$vr_x + 32}] [expr {$array_y - $via_y}]

    # Take vss from the right dummy's tie to the bottom edge
    set vss_x [expr {$right_ring - 34}]
    bias_res_via1 $vss_x [expr {$array_y - $via_y}]
    wiring_paint metal2 [expr {$vss_x - 40}] [expr {$array_y + $bottom}] \
        [expr {$vss_x + 40}] [expr {$array_y - $via_y + 32}]

    # Fan the left pins out to a 1.5 um pitch
    set pin_y1 [expr {$array_y + $bottom}]
    set pin_y2 [expr {$array_y + [lindex $jog 1]}]
    set pin_x [dict create \
        icm [expr {$left_ring + 23}] \
        vcm $vcm_x \
        vr [expr {$vcm_x + 300}]]
    set jog_y1 [expr {$array_y + [lindex $jog 0]}]
    wiring_paint metal2 [expr {[dict get $pin_x icm] - 40}] $jog_y1 [expr {$icm_x + 32}] $pin_y2
    wiring_paint metal2 [expr {$vr_x - 32}] $jog_y1 [expr {[dict get $pin_x vr] + 40}] $pin_y2

    # Paint and return the pins
    set pins [dict create]
    dict for {net px} $pin_x {
        dict set pins $net [list metal2 [expr {$px - 40}] $pin_y1 [expr {$px + 40}] $pin_y2]
    }
    dict set pins vss [list metal2 [expr {$vss_x - 40}] $pin_y1 [expr {$vss_x + 40}] $pin_y2]
    dict for {net pin} $pins {
        wiring_paint {*}$pin
    }
    dict set pins bbox [list 0 0 [expr {2 * $well_x}] [expr {$array_y + [lindex $far 1]}]]

    select clear
    units {*}$saved_units
    snap $saved_snap
    puts "bias_res: done"
    return $pins
}
