# Trim DAC block layout

source [file join [file dirname [info script]] wiring.tcl]

# Paint a vertical wire
proc trim_dac_column {layer x y1 y2 half} {
    wiring_paint $layer [expr {$x - $half}] [expr {min($y1, $y2)}] \
        [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Paint a horizontal wire
proc trim_dac_bus {layer x1 x2 y half} {
    wiring_paint $layer [expr {min($x1, $x2)}] [expr {$y - $half}] \
        [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# Place a device by its origin
proc trim_dac_place {cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
}

# Draw a substrate tap ring through the given corner centres, with metal1 over it.
# Contacts stop 0.3 um short of each corner, as in the kit's guard rings.
proc trim_dac_ring {x1 y1 x2 y2} {
    foreach {ax ay bx by} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2 $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        set vertical [expr {$ax == $bx}]
        set left [expr {$ax - 17}]
        set right [expr {$bx + 17}]
        set bottom [expr {$ay - 17}]
        set top [expr {$by + 17}]
        wiring_paint locali $left $bottom $right $top
        if {$vertical} {
            wiring_paint psubdiffcont $left [expr {$bottom + 60}] $right [expr {$top - 60}]
        } else {
            wiring_paint psubdiffcont [expr {$left + 60}] $bottom [expr {$right - 60}] $top
        }
        wiring_paint psubdiff $left $bottom $right $top
        if {$vertical} {
            wiring_paint mcon $left [expr {$bottom + 60}] $right [expr {$top - 60}]
        } else {
            wiring_paint mcon [expr {$left + 60}] $bottom [expr {$right - 60}] $top
        }
        wiring_paint metal1 [expr {$ax - 30}] [expr {$ay - 30}] [expr {$bx + 30}] [expr {$by + 30}]
    }
}

# Tap a guard ring with metal1 at one point
proc trim_dac_tap {x y} {
    wiring_contact mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
}

# Return the unit map, bottom row first. A is always on, I is the input diode, 0 to 3 are
# the segments and X is a spare dummy. The map is point-symmetric about the array's
# centre, except that segment 0 and the spare trade places.
proc trim_dac_map {} {
    set rows {AAII IIAA AA33 33AA IIAA AAII 1022 22X1 IIAA AAII AA33 33AA AAII IIAA}
    set expected {A 24 I 16 0 1 1 2 2 4 3 8 X 1}
    set count [dict create]
    foreach row $rows {
        foreach kind [split $row ""] {
            dict incr count $kind
        }
    }
    dict for {kind number} $expected {
        if {![dict exists $count $kind] || [dict get $count $kind] != $number} {
            error "trim_dac: the map holds the wrong number of $kind units"
        }
    }
    return $rows
}

proc draw_trim_dac {} {
    set saved_units [units]
    set saved_snap [snap]
    puts "trim_dac: generating devices"

    # Generate devices
    set nfet sky130::sky130_fd_pr__nfet_01v8
    set pfet sky130::sky130_fd_pr__pfet_01v8
    set lvt sky130::sky130_fd_pr__nfet_01v8_lvt
    set unit_row [magic::gencell_makecell $nfet w 0.42 l 16 nf 4 guard 0 topc 1 botc 0]
    set unit_pair [magic::gencell_makecell $nfet w 0.42 l 16 nf 2 guard 0 topc 1 botc 0]
    set unit_single [magic::gencell_makecell $nfet w 0.42 l 16 nf 1 guard 0 topc 1 botc 0]
    set spare [magic::gencell_makecell $nfet w 0.42 l 15.43 nf 1 guard 0 topc 1 botc 0]
    set row_end [magic::gencell_makecell $nfet w 0.42 l 1 nf 1 guard 0 topc 1 botc 0]
    set buffer_p [magic::gencell_makecell $pfet w 0.84 l 0.5 nf 2 guard 1 topc 0 botc 1]
    set input_n [magic::gencell_makecell $nfet w 0.42 l 0.5 nf 1 guard 1 topc 0 botc 1]
    set switch_n [magic::gencell_makecell $nfet w 0.42 l 0.5 nf 3 guard 1 topc 0 botc 1]
    set cascode_in [magic::gencell_makecell $lvt w 8 l 0.5 nf 1 guard 1 topc 1 botc 0]
    set cascode_out [magic::gencell_makecell $lvt w 8 l 0.5 nf 2 guard 1 topc 1 botc 0]

    load dac_block
    select top cell
    edit
    units internal
    snap internal

    # Coordinates are internal units of 5 nm. Offsets inside a device come from the
    # generator's output for the sizes above, so recheck them after a size change.
    set unit_pitch 3258
    set row_pitch 240
    set ring_left 100
    set strip_x {}
    for {set k 0} {$k < 5} {incr k} {
        lappend strip_x [expr {$ring_left + 372 + $k * $unit_pitch}]
    }
    lassign $strip_x x0 x1 x2 x3 x4
    set ring_right [expr {$x4 + 372}]
    set ring_bottom 1960
    set row0 [expr {$ring_bottom + 408}]
    set ring_top [expr {$row0 + 14 * $row_pitch + 168}]
    set block_top [expr {$ring_top + 100}]
    set block_right [expr {$ring_right + 100}]
    set logic_y 768
    set bus_y [dict create iin 1136 g0 1256 g1 1376 g2 1496 g3 1616 xin 1736 xout 1856]
    set vdd_y 80
    set vss_y 320

    # Set strap offsets from each column's drain strip, and vss beside the source strip
    set strap_offset [dict create xout 200 xin 340 g3 480 g2 620 g1 760 g0 900 iin 1040]
    set columns [dict create \
        0 [list $x1 -1 $x0 1] \
        1 [list $x1 1 $x2 -1] \
        2 [list $x3 -1 $x2 1] \
        3 [list $x3 1 $x4 -1]]
    set strap [dict create]
    dict for {column spec} $columns {
        lassign $spec drain_x drain_side source_x source_side
        dict for {net offset} $strap_offset {
            dict set strap $column $net [expr {$drain_x + $drain_side * $offset}]
        }
        dict set strap $column vss [expr {$source_x + $source_side * 200}]
    }
    set gate_net [dict create A iin I iin 0 g0 1 g1 2 g2 3 g3 X vss]
    set drain_net [dict create A xout I xin 0 xout 1 xout 2 xout 3 xout X {}]

    puts "trim_dac: placing the unit array"

    # Place the rows, with a dummy row below and above. Each row ends in a 1 um dummy,
    # because full units there would make the block about 98 um wide.
    set rows [trim_dac_map]
    for {set row -1} {$row <= 14} {incr row} {
        set y [expr {$row0 + $row * $row_pitch}]
        if {$row >= 0 && $row <= 13 && [string first X [lindex $rows $row]] >= 0} {
            set spare_right [expr {$x3 - 114}]
            trim_dac_place $unit_pair $x1 $y
            trim_dac_place $spare [expr {($x2 + $spare_right) / 2}] $y
            trim_dac_place $unit_single [expr {($x3 + $x4) / 2}] $y
        } else {
            trim_dac_place $unit_row $x2 $y
        }
        trim_dac_place $row_end [expr {$x0 - 129}] $y
        trim_dac_place $row_end [expr {$x4 + 129}] $y

        # Tie the end dummies and end sources to the ring
        wiring_paint metal1 $ring_left [expr {$y - 73}] [expr {$x0 + 23}] [expr {$y + 11}]
        wiring_paint metal1 $ring_left [expr {$y - 73}] [expr {$x0 - 33}] [expr {$y + 89}]
        wiring_paint metal1 [expr {$x4 - 23}] [expr {$y - 73}] $ring_right [expr {$y + 11}]
        wiring_paint metal1 [expr {$x4 + 33}] [expr {$y - 73}] $ring_right [expr {$y + 89}]
    }

    # Cover the dummy rows with metal1 out to the ring
    wiring_paint metal1 $ring_left $ring_bottom $ring_right [expr {$row0 - $row_pitch + 89}]
    wiring_paint metal1 $ring_left [expr {$row0 + 14 * $row_pitch - 73}] $ring_right $ring_top
    trim_dac_ring $ring_left $ring_bottom $ring_right $ring_top

    # Wire each unit: gate up to its strap, drain and source along metal2 to theirs
    set drain_strip [dict create 0 $x1 1 $x1 2 $x3 3 $x3]
    set source_strip [dict create 0 $x0 1 $x2 2 $x2 3 $x4]
    for {set row 0} {$row < 14} {incr row} {
        set y [expr {$row0 + $row * $row_pitch}]
        set pad_y [expr {$y - 31}]
        foreach column {0 1 2 3} kind [split [lindex $rows $row] ""] {
            set gate_x [dict get $strap $column [dict get $gate_net $kind]]
            wiring_lift $gate_x [expr {$y + 66}]
            set net [dict get $drain_net $kind]
            if {$net ne ""} {
                set from [dict get $drain_strip $column]
                set to [dict get $strap $column $net]
                wiring_via via1 $from $pad_y
                trim_dac_bus metal2 $from $to $pad_y 32
                wiring_via via2 $to $pad_y
            }
            set from [dict get $source_strip $column]
            set to [dict get $strap $column vss]
            wiring_via via1 $from $pad_y
            trim_dac_bus metal2 $from $to $pad_y 32
            wiring_via via2 $to $pad_y

            # Tie the spare's far strip to its gate, and fill between its two vias on the strap
            if {$kind eq "X"} {
                wiring_paint metal1 [expr {$x3 - 147}] [expr {$y - 73}] [expr {$x3 - 91}] [expr {$y + 89}]
                wiring_paint metal2 [expr {$gate_x - 37}] [expr {$y - 68}] [expr {$gate_x + 37}] [expr {$y + 103}]
            }
        }
    }

    # Run the straps from the top row down to their buses, and vss down to the ring
    set strap_top [expr {$row0 + 13 * $row_pitch + 103}]
    dict for {column nets} $strap {
        dict for {net x} $nets {
            if {$net eq "vss"} {
                trim_dac_column metal3 $x $ring_bottom $strap_top 35
                wiring_lift $x $ring_bottom
            } else {
                set y [dict get $bus_y $net]
                trim_dac_column metal3 $x [expr {$y - 37}] $strap_top 35
                wiring_via via2 $x $y
            }
        }
    }

    puts "trim_dac: placing the pin buffers and switches"

    # Each bit is a slice: XIN, then XIP and XBP, then XBN, XPD and XSW.
    # Adjacent slices share the ring between XSW and the next XIN.
    set slice_pitch 1932
    set risers [dict create]
    set trim_x {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set n1 [expr {400 + $bit * $slice_pitch}]
        set p [expr {$n1 + 615}]
        set n3 [expr {$p + 773}]
        set y $logic_y
        trim_dac_place $input_n $n1 $y
        trim_dac_place $buffer_p $p $y
        trim_dac_place $switch_n $n3 $y

        # Join the trim gates and drop them to the pin
        set pin_x [expr {$n1 + 300}]
        lappend trim_x $pin_x
        wiring_paint metal1 [expr {$n1 - 46}] [expr {$y - 135}] [expr {$p - 33}] [expr {$y - 80}]
        wiring_via via1 $pin_x [expr {$y - 112}]
        wiring_paint metal2 [expr {$pin_x - 40}] 0 [expr {$pin_x + 40}] [expr {$y - 80}]

        # Join tn: XIN and XIP drains on metal1, the other gates over metal2.
        # The via on the XBN and XPD gates sits below their contacts, because level with
        # them its pad would come within 0.14 um of the vss strip above (met1.2).
        wiring_paint metal1 [expr {$n1 + 56}] $y [expr {$p - 135}] [expr {$y + 62}]
        wiring_via via1 [expr {$p - 158}] [expr {$y + 31}]
        wiring_via via1 [expr {$p + 79}] [expr {$y - 112}]
        wiring_paint metal1 [expr {$n3 - 204}] [expr {$y - 89}] [expr {$n3 + 46}] [expr {$y - 43}]
        wiring_via via1 [expr {$n3 - 79}] [expr {$y - 100}]
        wiring_paint metal2 [expr {$p - 190}] [expr {$y - 144}] [expr {$n3 - 47}] [expr {$y - 80}]
        wiring_paint metal2 [expr {$p - 190}] [expr {$y - 144}] [expr {$p - 126}] [expr {$y + 63}]
        wiring_paint metal2 [expr {$n3 - 111}] [expr {$y - 144}] [expr {$n3 - 47}] [expr {$y - 68}]

        # Join t: XBP and XBN drains, then over the top to the XSW gate
        set t_x [expr {$p + 347}]
        wiring_paint metal1 [expr {$p + 135}] $y [expr {$n3 - 214}] [expr {$y + 62}]
        wiring_via via1 $t_x [expr {$y + 31}]
        wiring_via via1 [expr {$n3 + 158}] [expr {$y - 66}]
        wiring_paint metal2 [expr {$t_x - 32}] [expr {$y - 1}] [expr {$t_x + 32}] [expr {$y + 172}]
        wiring_paint metal2 [expr {$t_x - 32}] [expr {$y + 108}] [expr {$n3 + 190}] [expr {$y + 172}]
        wiring_paint metal2 [expr {$n3 + 126}] [expr {$y - 98}] [expr {$n3 + 190}] [expr {$y + 172}]

        # Tie the pfet sources and well ring to the vdd strap
        wiring_paint metal1 [expr {$p - 23}] [expr {$y + 100}] [expr {$p + 23}] [expr {$y + 215}]
        trim_dac_tap $p [expr {$y + 215}]
        trim_dac_tap [expr {$p + 200}] [expr {$y - 215}]
        wiring_via via1 [expr {$p + 200}] [expr {$y - 215}]
        trim_dac_column metal2 [expr {$p + 200}] $vdd_y [expr {$y - 215}] 32
        wiring_via via2 [expr {$p + 200}] $vdd_y

        # Tie the nfet sources and rings to the vss strap
        wiring_paint metal1 [expr {$n1 - 193}] $y [expr {$n1 - 56}] [expr {$y + 62}]
        trim_dac_tap [expr {$n1 - 193}] [expr {$y + 31}]
        wiring_via via1 [expr {$n1 - 193}] [expr {$y + 31}]
        trim_dac_column metal2 [expr {$n1 - 193}] $vss_y [expr {$y + 31}] 32
        wiring_via via2 [expr {$n1 - 193}] $vss_y
        wiring_paint metal1 [expr {$n3 - 102}] [expr {$y + 60}] [expr {$n3 - 56}] [expr {$y + 168}]
        trim_dac_tap [expr {$n3 - 79}] [expr {$y + 168}]
        trim_dac_tap [expr {$n3 + 200}] [expr {$y - 168}]
        wiring_via via1 [expr {$n3 + 200}] [expr {$y - 168}]
        trim_dac_column metal2 [expr {$n3 + 200}] $vss_y [expr {$y - 168}] 32
        wiring_via via2 [expr {$n3 + 200}] $vss_y

        # Collect the g and iin risers
        dict lappend risers g$bit [list [expr {$n3 + 79}] [expr {$y + 40}] 30]
        dict lappend risers iin [list [expr {$n3 + 237}] [expr {$y + 40}] 30]
    }

    puts "trim_dac: placing the cascodes"

    # Lay both cascodes on their side under the array, gates to the left
    set out_x [expr {$ring_right - 926}]
    set in_x [expr {$out_x - 2058}]
    set y $logic_y
    trim_dac_place $cascode_out $out_x $y 270
    trim_dac_place $cascode_in $in_x $y 270

    # Join the XCO gates and xout strips, and take iout up to the top edge
    wiring_paint metal1 [expr {$out_x - 847}] [expr {$y - 33}] [expr {$out_x - 801}] [expr {$y + 33}]
    dict lappend risers iin [list [expr {$out_x - 824}] [expr {$y + 100}] 23]
    dict lappend risers xout [list [expr {$out_x + 200}] [expr {$y + 135}] 30]
    foreach side {-1 1} {
        wiring_via via1 [expr {$out_x + 500}] [expr {$y + 158 * $side}]
    }
    trim_dac_column metal2 [expr {$out_x + 500}] [expr {$y - 190}] [expr {$y + 190}] 32
    set iout_x [expr {$out_x + 790}]
    wiring_lift $iout_x $y
    trim_dac_column metal3 $iout_x [expr {$y - 40}] $block_top 50

    # Tie the XCI drain to its gate, and take xin up on metal3
    wiring_paint metal1 [expr {$in_x - 847}] [expr {$y + 33}] [expr {$in_x - 760}] [expr {$y + 102}]
    dict lappend risers iin [list [expr {$in_x - 824}] [expr {$y + 33}] 23]
    set xin_x [expr {$in_x + 700}]
    wiring_lift $xin_x [expr {$y - 79}]
    trim_dac_column metal3 $xin_x [expr {$y - 114}] [expr {[dict get $bus_y xin] + 37}] 35
    wiring_via via2 $xin_x [dict get $bus_y xin]

    # Tie the cascode rings to vss
    trim_dac_tap [expr {$in_x - 926}] $y
    wiring_via via1 [expr {$in_x - 926}] $y
    trim_dac_column metal2 [expr {$in_x - 926}] $vss_y $y 32
    wiring_via via2 [expr {$in_x - 926}] $vss_y
    trim_dac_tap $ring_right $y
    wiring_via via1 $ring_right $y

    puts "trim_dac: drawing the buses and supplies"

    # Run the risers up to their buses
    dict for {net list} $risers {
        set bus [dict get $bus_y $net]
        foreach riser $list {
            lassign $riser x y1 half
            trim_dac_column metal1 $x $y1 [expr {$bus + 32}] $half
            wiring_via via1 $x $bus
        }
    }

    # Draw each bus across everything it joins
    dict for {net y} $bus_y {
        set xs {}
        dict for {column nets} $strap {
            lappend xs [dict get $nets $net]
        }
        if {[dict exists $risers $net]} {
            foreach riser [dict get $risers $net] {
                lappend xs [lindex $riser 0]
            }
        }
        if {$net eq "xin"} {
            lappend xs $xin_x
        }
        set xs [lsort -integer $xs]
        trim_dac_bus metal2 [expr {[lindex $xs 0] - 40}] [expr {[lindex $xs end] + 40}] $y 30
    }

    # Take the iin strap of the last column up to the top edge
    set iin_x [dict get $strap 3 iin]
    trim_dac_column metal3 $iin_x $strap_top $block_top 35
    trim_dac_column metal3 $iin_x [expr {$strap_top + 70}] $block_top 50

    # Drop the array ring to the vss strap at both sides
    foreach x [list $ring_left $ring_right] {
        wiring_via via1 $x $ring_bottom
        trim_dac_column metal2 $x $vss_y $ring_bottom 32
        wiring_via via2 $x $vss_y
    }

    # Paint the supply straps along the bottom edge
    wiring_paint metal3 0 [expr {$vdd_y - 80}] $block_right [expr {$vdd_y + 80}]
    wiring_paint metal3 0 [expr {$vss_y - 80}] $block_right [expr {$vss_y + 80}]

    # Return the pins
    set pins [dict create \
        vdd [list metal3 0 [expr {$vdd_y - 80}] $block_right [expr {$vdd_y + 80}]] \
        vss [list metal3 0 [expr {$vss_y - 80}] $block_right [expr {$vss_y + 80}]] \
        iin [list metal3 [expr {$iin_x - 50}] [expr {$block_top - 200}] [expr {$iin_x + 50}] $block_top] \
        iout [list metal3 [expr {$iout_x - 50}] [expr {$block_top - 200}] [expr {$iout_x + 50}] $block_top]]
    foreach bit {0 1 2 3} x $trim_x {
        dict set pins trim$bit [list metal2 [expr {$x - 40}] 0 [expr {$x + 40}] 80]
    }
    dict set pins bbox [list 0 0 $block_right $block_top]

    select clear
    units {*}$saved_units
    snap $saved_snap
    puts "trim_dac: done"
    return $pins
}
