# Op-amp block layout

# Paint one layer over a rectangle
proc opamp_paint {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a contact with the metal it needs below and above.
# The surround is grown on every side, which also meets the kit's one-direction rules.
proc opamp_contact {type x1 y1 x2 y2} {
    set surround [dict get {
        mcon {metal1 12}
        via1 {metal1 6 metal2 6}
        via2 {metal2 9 metal3 5}
        via3 {metal3 6 metal4 2}
    } $type]
    foreach {layer grow} $surround {
        opamp_paint $layer [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
            [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    opamp_paint $type $x1 $y1 $x2 $y2
}

# Paint a minimum contact
proc opamp_via {type x y} {
    set half [dict get {mcon 17 via1 26 via2 28 via3 32} $type]
    opamp_contact $type [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Paint a contact across a bus
proc opamp_drop {type x y} {
    set half [dict get {mcon 17 via1 26} $type]
    opamp_contact $type [expr {$x - $half}] [expr {$y - 80}] [expr {$x + $half}] [expr {$y + 80}]
}

# Paint a horizontal wire
proc opamp_bus {layer x1 x2 y half} {
    opamp_paint $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Place a device by its origin
proc opamp_place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
}

# Mirror a span for a flipped row
proc opamp_span {centre a b side} {
    set p [expr {$centre + $a * $side}]
    set q [expr {$centre + $b * $side}]
    return [list [expr {min($p, $q)}] [expr {max($p, $q)}]]
}

# Cover a dummy with metal1 from its outer ring to its inner strip, and tap that ring.
# Every terminal of a dummy is then on its ring's net, so LVS drops it. The cover
# is wider than 3 um, so it stops at the inner strip to keep 0.28 um from the next device.
proc opamp_dummy {ring centre strip y1 y2} {
    set inner [expr {$ring < $centre ? $centre + $strip + 32 : $centre - $strip - 32}]
    set outer [expr {$ring < $centre ? $ring - 29 : $ring + 29}]
    set x1 [expr {min($inner, $outer)}]
    set x2 [expr {max($inner, $outer)}]
    opamp_paint metal1 $x1 [expr {$y1 - 29}] $x2 [expr {$y2 + 29}]
    opamp_contact mcon [expr {$ring - 17}] [expr {$y1 + 100}] [expr {$ring + 17}] [expr {$y2 - 100}]
    return [list [expr {$x1 + 60}] [expr {$x2 - 60}]]
}

proc draw_opamp {} {
    set saved_units [units]
    set saved_snap [snap]
    puts "opamp: generating devices"

    # Generate devices with tap rings
    set pfet sky130::sky130_fd_pr__pfet_01v8
    set nfet sky130::sky130_fd_pr__nfet_01v8
    set pair_up [magic::gencell_makecell $pfet w 19.75 l 4 nf 4 topc 1 botc 0]
    set pair_down [magic::gencell_makecell $pfet w 19.75 l 4 nf 4 topc 0 botc 1]
    set pair_dummy_up [magic::gencell_makecell $pfet w 19.75 l 4 nf 1 topc 1 botc 0]
    set pair_dummy_down [magic::gencell_makecell $pfet w 19.75 l 4 nf 1 topc 0 botc 1]
    set load_up [magic::gencell_makecell $nfet w 15.5 l 20 nf 4 topc 1 botc 0]
    set load_down [magic::gencell_makecell $nfet w 15.5 l 20 nf 4 topc 0 botc 1]
    set load_dummy_up [magic::gencell_makecell $nfet w 15.5 l 2 nf 1 topc 1 botc 0]
    set load_dummy_down [magic::gencell_makecell $nfet w 15.5 l 2 nf 1 topc 0 botc 1]
    set bias_unit [magic::gencell_makecell $pfet w 15 l 2 nf 1 topc 1 botc 0]
    set second_stage [magic::gencell_makecell $nfet w 8 l 4 nf 1 topc 1 botc 0]
    set zero_resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w 0.35 l 21.05 nx 2]
    set miller_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w 10 l 10 nx 17 ny 2]

    load opamp_block
    select top cell
    edit
    units internal
    snap internal

    # Coordinates are internal units of 5 nm. Offsets inside a device are read
    # from the generator's output for the sizes above, so a size change needs them checked.
    set block_right 64000
    set strap_x [dict create tail 17950 mir 18200 o1 18450]
    set strap_ys [dict create tail {} mir {} o1 {}]

    puts "opamp: placing the input pair"

    # Lay out the pair's columns, ring to ring
    set pair_left 900
    set pair_base 2200
    set pair_pitch 4212
    set pair_bounds [list $pair_left]
    set pair_columns {}
    set x $pair_left
    foreach width {1086 3660 3660 3660 3660 1086} {
        lappend pair_columns [expr {$x + $width / 2}]
        incr x $width
        lappend pair_bounds $x
    }

    # Set gate lines, inn innermost
    set bottom_ring $pair_base
    set top_ring [expr {$pair_base + 2 * $pair_pitch}]
    set gate_lines [dict create \
        down [dict create inn [expr {$bottom_ring - 240}] inp [expr {$bottom_ring - 480}]] \
        up [dict create inn [expr {$top_ring + 240}] inp [expr {$top_ring + 480}]]]
    set gate_strap_x [dict create inp 200 inn 500]
    set gate_end [expr {[lindex $pair_columns 4] + 40}]

    # Draw both rows, BAAB below and ABBA above, where A is M1 and B is M2
    foreach row {down up} side {-1 1} pattern {{B A A B} {A B B A}} \
        unit [list $pair_down $pair_up] dummy [list $pair_dummy_down $pair_dummy_up] {
        set lower [expr {$pair_base + ($row eq "up" ? $pair_pitch : 0)}]
        set upper [expr {$lower + $pair_pitch}]
        set centre [expr {$lower + $pair_pitch / 2}]
        set bus_y [dict create tail [expr {$centre - 1300 * $side}] mir $centre \
            o1 [expr {$centre + 1200 * $side}]]
        set pads [opamp_span $centre 1980 2026 $side]

        # Place dummies and units
        foreach index {0 1 2 3 4 5} {
            set cell [expr {$index == 0 || $index == 5 ? $dummy : $unit}]
            opamp_place $cell [lindex $pair_columns $index] $centre
        }

        # Run the row buses
        foreach net {tail mir o1} {
            set y [dict get $bus_y $net]
            opamp_bus metal2 [expr {$pair_left - 40}] [expr {[dict get $strap_x $net] + 50}] $y 100
            opamp_via via2 [dict get $strap_x $net] $y
            dict lappend strap_ys $net $y
        }

        # Tie dummies and rings to tail
        set tail_y [dict get $bus_y tail]
        foreach ring [list [lindex $pair_bounds 0] [lindex $pair_bounds end]] \
            centre [list [lindex $pair_columns 0] [lindex $pair_columns end]] {
            lassign [opamp_dummy $ring $centre 429 $lower $upper] x1 x2
            opamp_contact via1 $x1 [expr {$tail_y - 80}] $x2 [expr {$tail_y + 80}]
        }
        foreach x [lrange $pair_bounds 2 end-2] {
            opamp_drop mcon $x $tail_y
            opamp_drop via1 $x $tail_y
        }

        # Connect sources and drains
        set lines [dict get $gate_lines $row]
        foreach index {1 2 3 4} kind $pattern {
            set x [lindex $pair_columns $index]
            set drain [expr {$kind eq "A" ? "mir" : "o1"}]
            set gate [expr {$kind eq "A" ? "inn" : "inp"}]
            foreach offset {-1716 0 1716} {
                opamp_drop via1 [expr {$x + $offset}] $tail_y
            }
            foreach offset {-858 858} {
                opamp_drop via1 [expr {$x + $offset}] [dict get $bus_y $drain]
            }

            # Join the gates to their line
            opamp_paint metal1 [expr {$x - 1683}] [lindex $pads 0] [expr {$x + 1683}] [lindex $pads 1]
            set line_y [dict get $lines $gate]
            set stub [lsort -integer [list [expr {$line_y - 32 * $side}] [lindex $pads [expr {$side > 0 ? 0 : 1}]]]]
            opamp_paint metal1 [expr {$x - 32}] [lindex $stub 0] [expr {$x + 32}] [lindex $stub 1]
            opamp_via via1 $x $line_y
        }

        # Run gate lines to the straps
        foreach net {inn inp} {
            set y [dict get $lines $net]
            set x1 [expr {$row eq "up" ? 0 : [dict get $gate_strap_x $net] - 50}]
            opamp_bus metal2 $x1 $gate_end $y 40
            opamp_via via2 [dict get $gate_strap_x $net] $y
        }
    }

    # Join the rows' gate lines
    foreach net {inn inp} {
        set x [dict get $gate_strap_x $net]
        opamp_paint metal3 [expr {$x - 50}] [expr {[dict get $gate_lines down $net] - 40}] \
            [expr {$x + 50}] [expr {[dict get $gate_lines up $net] + 40}]
    }

    puts "opamp: placing the mirror load"

    # Lay out the load as two rows of four fingers, crossed.
    # Row A runs mir n3a vss n4a o1 and row B the reverse, so M3 and M4 share a centroid.
    set load_left 19000
    set load_base 5700
    set load_pitch 3352
    set load_centre [expr {$load_left + 686 + 8230}]
    set load_right [expr {$load_left + 2 * 686 + 16460}]
    set load_dummies [list [expr {$load_left + 343}] [expr {$load_left + 686 + 16460 + 343}]]
    set load_strips {-8116 -4058 0 4058 8116}
    set load_strap_x [dict create n3a 37150 n4a 37400]
    set load_bus_y [dict create]

    foreach row {B A} side {-1 1} nets {{o1 n4a vss n3a mir} {mir n3a vss n4a o1}} \
        unit [list $load_down $load_up] dummy [list $load_dummy_down $load_dummy_up] {
        set lower [expr {$load_base + ($row eq "A" ? $load_pitch : 0)}]
        set upper [expr {$lower + $load_pitch}]
        set centre [expr {$lower + $load_pitch / 2}]
        set bus_y [dict create mir [expr {$centre - 1250 * $side}] n3a [expr {$centre - 650 * $side}] \
            n4a [expr {$centre - 50 * $side}] o1 [expr {$centre + 550 * $side}]]
        dict set load_bus_y $row $bus_y
        set pads [opamp_span $centre 1551 1597 $side]

        # Place unit and dummies
        opamp_place $unit $load_centre $centre
        foreach x $load_dummies {
            opamp_place $dummy $x $centre
        }
        opamp_dummy $load_left [lindex $load_dummies 0] 229 $lower $upper
        opamp_dummy $load_right [lindex $load_dummies 1] 229 $lower $upper

        # Run the row buses
        foreach net {mir n3a n4a o1} {
            set xs {}
            foreach offset $load_strips strip_net $nets {
                if {$strip_net eq $net} {lappend xs [expr {$load_centre + $offset}]}
            }
            set x1 [expr {[lindex $xs 0] - 40}]
            set x2 [expr {[lindex $xs end] + 40}]
            set y [dict get $bus_y $net]
            if {[dict exists $strap_x $net]} {
                set x1 [expr {[dict get $strap_x $net] - 50}]
                opamp_via via2 [dict get $strap_x $net] $y
                dict lappend strap_ys $net $y
            }
            if {[dict exists $load_strap_x $net]} {
                set x2 [expr {[dict get $load_strap_x $net] + 50}]
                opamp_via via2 [dict get $load_strap_x $net] $y
            }
            opamp_bus metal2 $x1 $x2 $y 100
            foreach x $xs {
                opamp_drop via1 $x $y
            }
        }

        # Tie the gates to mir
        opamp_paint metal1 [expr {$load_centre - 8083}] [lindex $pads 0] \
            [expr {$load_centre + 8083}] [lindex $pads 1]
        set short [opamp_span $centre 1480 1597 $side]
        set mir_strip [expr {$load_centre - 8116 * $side}]
        set reach [lsort -integer [list [expr {$mir_strip - 23 * $side}] [expr {$mir_strip + 66 * $side}]]]
        opamp_paint metal1 [lindex $reach 0] [lindex $short 0] [lindex $reach 1] [lindex $short 1]
    }

    # Tie vss strips to the middle ring
    set middle [expr {$load_base + $load_pitch}]
    opamp_paint metal1 [expr {$load_centre - 23}] [expr {$middle - 100}] \
        [expr {$load_centre + 23}] [expr {$middle + 100}]
    opamp_via mcon $load_centre $middle

    # Join n3a and n4a across rows
    foreach net {n3a n4a} {
        set x [dict get $load_strap_x $net]
        set ys [lsort -integer [list [dict get $load_bus_y A $net] [dict get $load_bus_y B $net]]]
        opamp_paint metal3 [expr {$x - 50}] [expr {[lindex $ys 0] - 50}] \
            [expr {$x + 50}] [expr {[lindex $ys 1] + 50}]
    }

    # Run the vss rail
    set rail_y $load_base
    opamp_bus metal2 [expr {$load_left - 29}] $block_right $rail_y 100
    foreach x $load_dummies {
        opamp_contact via1 [expr {$x - 200}] [expr {$rail_y - 26}] [expr {$x + 200}] [expr {$rail_y + 26}]
    }

    puts "opamp: placing Rz and M6"

    # Place Rz on the o1 bus
    set o1_y [dict get $load_bus_y A o1]
    set rz_x 38000
    set rz_y [expr {$o1_y - 100 - 2094}]
    opamp_place $zero_resistor $rz_x $rz_y

    # Join the segments in series
    opamp_paint metal1 [expr {$rz_x - 108}] [expr {$rz_y - 2515}] [expr {$rz_x + 108}] [expr {$rz_y - 2094}]

    # Tap o1 and nz
    opamp_via via1 [expr {$rz_x - 83}] $o1_y
    set nz_x [expr {$rz_x + 83}]
    set nz_y [expr {$o1_y + 230}]
    opamp_via via1 $nz_x $nz_y
    opamp_via via2 $nz_x $nz_y

    # Place M6 beside Rz
    set bias_centre 10773
    set m6_x [expr {$rz_x + 231 + 300 + 543}]
    opamp_place $second_stage $m6_x $bias_centre

    # Take o1 to the M6 gate
    opamp_bus metal2 [expr {$load_centre + 8076}] [expr {$m6_x + 40}] $o1_y 100
    opamp_paint metal1 [expr {$m6_x - 32}] [expr {$o1_y - 32}] [expr {$m6_x + 32}] [expr {$bias_centre + 847}]
    opamp_via via1 $m6_x $o1_y

    # Tie Rz and M6 to vss
    set vss_x 38380
    opamp_paint metal1 [expr {$vss_x - 30}] [expr {$rail_y - 100}] [expr {$vss_x + 30}] [expr {$bias_centre + 300}]
    opamp_via via1 $vss_x $rail_y
    opamp_paint metal1 [expr {$rz_x + 202}] 7000 [expr {$vss_x + 30}] 7400
    opamp_contact mcon [expr {$rz_x + 214}] 7012 [expr {$rz_x + 248}] 7388
    opamp_paint metal1 [expr {$vss_x - 30}] [expr {$bias_centre - 770}] [expr {$m6_x - 406}] [expr {$bias_centre + 300}]
    opamp_contact mcon [expr {$m6_x - 560}] [expr {$bias_centre - 758}] [expr {$m6_x - 526}] [expr {$bias_centre + 288}]

    puts "opamp: placing the bias row"

    # Lay out the bias row, M8 central
    set bias_left 40400
    set bias_pitch 686
    set bias_roles {dummy M5 M7 M5 M7 M5 M8 M5 M7 M5 M7 dummy}
    set bias_right [expr {$bias_left + [llength $bias_roles] * $bias_pitch}]
    set bias_lower [expr {$bias_centre - 1631}]
    set bias_upper [expr {$bias_centre + 1631}]
    set bias_pads [list [expr {$bias_centre + 1505}] [expr {$bias_centre + 1551}]]
    set vdd_y [expr {$bias_centre - 1300}]
    set bias_tail_y [expr {$bias_centre - 850}]
    set out_y [expr {$bias_centre - 373}]
    set tail_drop 40050
    set out_strap 63700

    # Run the row buses
    opamp_bus metal2 [expr {$bias_left - 40}] $block_right $vdd_y 100
    set last_m5 [lindex [lsearch -all $bias_roles M5] end]
    opamp_bus metal2 [expr {$tail_drop - 50}] \
        [expr {$bias_left + $bias_pitch / 2 + $last_m5 * $bias_pitch + 269}] $bias_tail_y 100
    opamp_bus metal2 [expr {$m6_x + 366}] [expr {$out_strap + 100}] $out_y 100

    # Place and connect the units
    set index 0
    foreach role $bias_roles {
        set x [expr {$bias_left + $bias_pitch / 2 + $index * $bias_pitch}]
        opamp_place $bias_unit $x $bias_centre
        if {$role eq "dummy"} {
            set ring [expr {$index == 0 ? $bias_left : $bias_right}]
            lassign [opamp_dummy $ring $x 229 $bias_lower $bias_upper] x1 x2
            opamp_contact via1 $x1 [expr {$vdd_y - 80}] $x2 [expr {$vdd_y + 80}]
        } elseif {$role eq "M8"} {
            opamp_drop via1 [expr {$x - 229}] $vdd_y
            opamp_paint metal1 [expr {$x + 150}] [expr {$bias_centre + 1440}] [expr {$x + 252}] [lindex $bias_pads 1]
        } else {
            opamp_drop via1 [expr {$x - 229}] $vdd_y
            opamp_drop via1 [expr {$x + 229}] [expr {$role eq "M5" ? $bias_tail_y : $out_y}]
        }
        incr index
    }

    # Tie inner rings to vdd
    for {set x [expr {$bias_left + 2 * $bias_pitch}]} {$x < $bias_right - $bias_pitch} {incr x $bias_pitch} {
        opamp_drop mcon $x $vdd_y
        opamp_drop via1 $x $vdd_y
    }

    # Take the gates to ibias
    set first_gate [expr {$bias_left + $bias_pitch / 2 + $bias_pitch}]
    set last_gate [expr {$bias_right - $bias_pitch / 2 - $bias_pitch}]
    opamp_paint metal1 [expr {$first_gate - 196}] [lindex $bias_pads 0] [expr {$last_gate + 196}] [lindex $bias_pads 1]
    set ibias_y [expr {$bias_centre + 1528}]
    opamp_via via1 $last_gate $ibias_y
    opamp_bus metal2 [expr {$last_gate - 40}] $block_right $ibias_y 60

    # Take M6's drain to out
    opamp_drop via1 [expr {$m6_x + 429}] $out_y

    puts "opamp: routing the tail"

    # Run the tail over the load
    set tail_y 12700
    opamp_bus metal2 [expr {[dict get $strap_x tail] - 50}] [expr {$tail_drop + 50}] $tail_y 100
    opamp_via via2 [dict get $strap_x tail] $tail_y
    dict lappend strap_ys tail $tail_y
    opamp_paint metal3 [expr {$tail_drop - 50}] [expr {$bias_tail_y - 50}] [expr {$tail_drop + 50}] [expr {$tail_y + 50}]
    opamp_via via2 $tail_drop $tail_y
    opamp_via via2 $tail_drop $bias_tail_y

    # Draw the pair's straps
    foreach net {tail mir o1} {
        set x [dict get $strap_x $net]
        set ys [lsort -integer [dict get $strap_ys $net]]
        opamp_paint metal3 [expr {$x - 50}] [expr {[lindex $ys 0] - 50}] \
            [expr {$x + 50}] [expr {[lindex $ys end] + 50}]
    }

    puts "opamp: placing Cc"

    # Place Cc
    set cc_x [expr {$load_left + 22082}]
    set cc_y 2600
    set cc_pitch 2612
    opamp_place $miller_cap $cc_x $cc_y

    # Extend each column's plates to a metal4 bar, out below the array and nz above.
    # The generator joins the two units of a column but not the columns.
    set out_bar {0 200}
    set nz_bar {4990 5190}
    for {set column 0} {$column < 17} {incr column} {
        set bottom_strip [expr {$cc_x - 19814 + $column * $cc_pitch}]
        set top_stub [expr {$cc_x - 21094 + $column * $cc_pitch}]
        opamp_paint metal4 $bottom_strip [lindex $out_bar 0] [expr {$bottom_strip + 104}] [expr {$cc_y - 2320}]
        opamp_paint metal4 $top_stub [expr {$cc_y + 2320}] [expr {$top_stub + 104}] [lindex $nz_bar 1]
    }
    opamp_paint metal4 [expr {$cc_x - 19814}] [lindex $out_bar 0] [expr {$out_strap + 100}] [lindex $out_bar 1]
    opamp_paint metal4 [expr {$cc_x - 21094}] [lindex $nz_bar 0] \
        [expr {$cc_x - 21094 + 16 * $cc_pitch + 104}] [lindex $nz_bar 1]

    # Drop nz onto its bar
    opamp_paint metal3 [expr {$nz_x - 50}] [expr {[lindex $nz_bar 0] + 50}] [expr {$nz_x + 50}] [expr {$nz_y + 37}]
    opamp_via via3 $nz_x [expr {([lindex $nz_bar 0] + [lindex $nz_bar 1]) / 2}]

    # Take out down the right edge
    opamp_paint metal3 [expr {$out_strap - 100}] 0 [expr {$out_strap + 100}] [expr {$out_y + 100}]
    opamp_via via2 $out_strap $out_y
    opamp_contact via3 [expr {$out_strap - 70}] 30 [expr {$out_strap + 70}] 170

    # Paint and return the pins
    set up_lines [dict get $gate_lines up]
    set pins [dict create \
        inp [list metal2 0 [expr {[dict get $up_lines inp] - 60}] 120 [expr {[dict get $up_lines inp] + 60}]] \
        inn [list metal2 0 [expr {[dict get $up_lines inn] - 60}] 120 [expr {[dict get $up_lines inn] + 60}]] \
        out [list metal3 [expr {$out_strap - 100}] 0 [expr {$out_strap + 100}] 200] \
        ibias [list metal2 [expr {$block_right - 200}] [expr {$ibias_y - 60}] $block_right [expr {$ibias_y + 60}]] \
        vdd [list metal2 [expr {$block_right - 200}] [expr {$vdd_y - 100}] $block_right [expr {$vdd_y + 100}]] \
        vss [list metal2 [expr {$block_right - 200}] [expr {$rail_y - 100}] $block_right [expr {$rail_y + 100}]] \
        tail [list metal2 20000 [expr {$tail_y - 100}] 20200 [expr {$tail_y + 100}]] \
        o1 [list metal3 [expr {[dict get $strap_x o1] - 60}] 6000 [expr {[dict get $strap_x o1] + 60}] 6200] \
        mir [list metal3 [expr {[dict get $strap_x mir] - 60}] 6000 [expr {[dict get $strap_x mir] + 60}] 6200]]
    dict for {name pin} $pins {
        opamp_paint {*}$pin
    }

    units {*}$saved_units
    snap $saved_snap
    puts "opamp: done"
    return $pins
}
