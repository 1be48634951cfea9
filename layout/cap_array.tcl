# Capacitor array block

proc caps_paint {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Read the placement map, bottom row first
proc caps_read_map {} {
    set text [exec python3 cells/gen_cap_array.py --map]
    set rows {}
    foreach line [split [string trim $text] "\n"] {
        set line [string trim $line]
        if {![regexp {^[PNFVD]+$} $line]} {
            error "cap_array: map line '$line' holds a kind other than P N F V D"
        }
        if {[llength $rows] && [string length $line] != [string length [lindex $rows 0]]} {
            error "cap_array: map lines differ in length"
        }
        set rows [linsert $rows 0 $line]
    }

    set letters [join $rows ""]
    foreach letter {P N F V D} {
        if {[string first $letter $letters] < 0} {
            error "cap_array: the map has no unit of kind $letter"
        }
    }
    return $rows
}

# Widen a stored low/high pair to cover a new range
proc caps_cover {spansName key low high} {
    upvar 1 $spansName spans
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] old_low old_high
        set low [expr {min($low, $old_low)}]
        set high [expr {max($high, $old_high)}]
    }
    dict set spans $key [list $low $high]
}

proc caps_via2 {x y} {
    caps_paint via2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
}

# Draw cap_block from the generator's map and return its pin rectangles
proc draw_cap_array {} {
    # Internal units of 5 nm. The horizontal pitch keeps each bottom plate
    # 1.34 um from its neighbour's MiM edge (Magic capm.11).
    set pitch_x 2620
    set pitch_y 2500
    set origin_x 2600
    set origin_y 2040
    set trunk_width 200
    set track_half 50

    # Map kinds to plates, and nets to metal2 track offsets from the row centre
    set plates {P {inp in_p} N {inn in_n} F {inn fb} V {inp vcm} D {vss vss}}
    set slots {in_p 800 in_n 400 fb 0 vcm -400 vss -800}
    set pin_slots {inn 400 fb 0 vcm -400 inp -800}
    set left_trunks {in_p 0 in_n 400 vss 800}

    set rows [caps_read_map]
    set row_count [llength $rows]
    set column_count [string length [lindex $rows 0]]
    set last_x [expr {$origin_x + ($column_count - 1) * $pitch_x}]

    # Bring the right pins out in the row of the first Cf_n unit
    for {set row 0} {$row < $row_count} {incr row} {
        if {[string first F [lindex $rows $row]] >= 0} {
            set pin_row $row
            break
        }
    }
    set pin_y [expr {$origin_y + $pin_row * $pitch_y}]

    # Place one unit per map position
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10]
    load cap_block
    select top cell
    edit
    snap internal
    box values 0 0 0 0
    for {set row 0} {$row < $row_count} {incr row} {
        for {set column 0} {$column < $column_count} {incr column} {
            set center_x [expr {$origin_x + $column * $pitch_x}]
            set center_y [expr {$origin_y + $row * $pitch_y}]
            box position [expr {$center_x - 1186}] [expr {$center_y - 1040}]
            getcell $unit
            identify cap_r${row}c${column}
        }
    }

    # Tie dummies, drop bottom plates to metal2, lift top plates to the channels
    set tracks [dict create]
    set channels [dict create]
    set bus_spans [dict create]
    set trunk_spans [dict create]
    for {set row 0} {$row < $row_count} {incr row} {
        set line [lindex $rows $row]
        set center_y [expr {$origin_y + $row * $pitch_y}]
        for {set column 0} {$column < $column_count} {incr column} {
            set center_x [expr {$origin_x + $column * $pitch_x}]
            lassign [dict get $plates [string index $line $column]] top bottom

            # Drop to metal2 in the bottom plate's right margin, clear of the MiM (capm.8)
            set track_y [expr {$center_y + [dict get $slots $bottom]}]
            caps_via2 [expr {$center_x + 940}] $track_y
            caps_cover tracks "$row $bottom" [expr {$center_x + 900}] [expr {$center_x + 980}]

            # Tie a dummy's top plate across to its bottom-plate strip
            if {$top eq "vss"} {
                caps_paint metal4 [expr {$center_x + 800}] [expr {$center_y - 200}] \
                    [expr {$center_x + 1100}] [expr {$center_y + 200}]
                continue
            }

            # Lift to the channel of the same net. Channel k lies below row k, and
            # even channels carry inp.
            if {($row % 2 == 0) == ($top eq "inp")} {
                set channel $row
                set stub_y1 [expr {$center_y - 1300}]
                set stub_y2 [expr {$center_y - 900}]
            } else {
                set channel [expr {$row + 1}]
                set stub_y1 [expr {$center_y + 900}]
                set stub_y2 [expr {$center_y + 1300}]
            }
            caps_paint metal4 [expr {$center_x - 246}] $stub_y1 [expr {$center_x - 46}] $stub_y2
            dict set channels $channel $top
            caps_cover bus_spans $channel [expr {$center_x - 246}] [expr {$center_x - 46}]
        }
    }

    # Give each right-side net its trunk column
    set trunk_x [dict create inn [expr {$last_x + 1600}] inp [expr {$last_x + 2000}]]
    set next_x [expr {$last_x + 2400}]
    foreach net {fb vcm} {
        set net_rows [list $pin_row]
        foreach key [dict keys $tracks] {
            lassign $key row name
            if {$name eq $net && $row ni $net_rows} {
                lappend net_rows $row
            }
        }
        if {[llength $net_rows] > 1} {
            dict set trunk_x $net $next_x
            incr next_x 400
        }
    }
    set edge_x [expr {$next_x + 200}]
    dict for {net x} $left_trunks {
        dict set trunk_x $net $x
        caps_cover trunk_spans $net 0 $trunk_width
    }

    # Run the channel buses on metal4 to their trunks. At 0.5 um wide they couple
    # about 9 fF less from inp to inn than at 1 um.
    set vias3 {}
    dict for {channel net} $channels {
        set bus_y [expr {$origin_y + ($channel - 1) * $pitch_y + 1200}]
        set x [dict get $trunk_x $net]
        set bus_x1 [lindex [dict get $bus_spans $channel] 0]
        caps_paint metal4 $bus_x1 $bus_y [expr {$x + $trunk_width}] [expr {$bus_y + 100}]
        caps_cover trunk_spans $net $bus_y [expr {$bus_y + 100}]
        lappend vias3 [list [expr {$x + 40}] [expr {$bus_y + 10}] [expr {$x + 160}] [expr {$bus_y + 90}]]
    }

    # Run the bottom-plate tracks on metal2 to the left trunks or the right edge
    dict for {key span} $tracks {
        lassign $key row net
        lassign $span x1 x2
        set y [expr {$origin_y + $row * $pitch_y + [dict get $slots $net]}]
        if {[dict exists $left_trunks $net]} {
            set x1 [dict get $trunk_x $net]
        } elseif {$row == $pin_row} {
            set x2 $edge_x
        } else {
            set x2 [expr {[dict get $trunk_x $net] + $trunk_width}]
        }
        if {[dict exists $trunk_x $net]} {
            caps_via2 [expr {[dict get $trunk_x $net] + 100}] $y
            caps_cover trunk_spans $net [expr {$y - $track_half}] [expr {$y + $track_half}]
        }
        caps_paint metal2 $x1 [expr {$y - $track_half}] $x2 [expr {$y + $track_half}]
    }

    # Bring the right pins out on metal2 from their trunks
    set pins [dict create]
    foreach net {inn fb vcm inp} {
        set y [expr {$pin_y + [dict get $pin_slots $net]}]
        if {[dict exists $trunk_x $net]} {
            set x [dict get $trunk_x $net]
            caps_paint metal2 $x [expr {$y - $track_half}] $edge_x [expr {$y + $track_half}]
            caps_via2 [expr {$x + 100}] $y
            caps_cover trunk_spans $net [expr {$y - $track_half}] [expr {$y + $track_half}]
        }
        dict set pins $net [list metal2 [expr {$edge_x - 200}] [expr {$y - $track_half}] \
            $edge_x [expr {$y + $track_half}]]
    }

    # Paint the metal3 trunks, then the vias between buses and trunks
    dict for {net span} $trunk_spans {
        set x [dict get $trunk_x $net]
        lassign $span y1 y2
        caps_paint metal3 $x $y1 [expr {$x + $trunk_width}] $y2
    }
    foreach rect $vias3 {
        caps_paint via3 {*}$rect
    }

    # Take the left pins at the foot of their trunks
    dict for {net x} $left_trunks {
        dict set pins $net [list metal3 $x 0 [expr {$x + $trunk_width}] 200]
    }

    select clear
    return $pins
}
