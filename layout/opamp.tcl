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
    set mim sky130::sky130_fd_pr__cap_mim_m3_1
    set pair_up [magic::gencell_makecell $pfet w 19.75 l 4 nf 4 topc 1 botc 0]
    set pair_down [magic::gencell_makecell $pfet w 19.75 l 4 nf 4 topc 0 botc 1]
    set pair_dummy_up [magic::gencell_makecell $pfet w 19.75 l 4 nf 1 topc 1 botc 0]
    set pair_dummy_down [magic::gencell_makecell $pfet w 19.75 l 4 nf 1 topc 0 botc 1]
    set load_up [magic::gencell_makecell $nfet w 15.5 l 20 nf 4 topc 1 botc 0]
    set load_down [magic::gencell_makecell $nfet w 15.5 l 20 nf 4 topc 0 botc 1]
    set load_dummy_up [magic::gencell_makecell $nfet w 15.5 l 2 nf 1 topc 1 botc 0]
    set load_dummy_down [magic::gencell_makecell $nfet w 15.5 l 2 nf 1 topc 0 botc 1]
    set bias_unit [magic::gencell_makecell $pfet w 15 l 2 nf 1 topc 1 botc 0]
    set pull_up [magic::gencell_makecell $pfet w 0.42 l 0.5 nf 1 topc 1 botc 0]
    set second_stage [magic::gencell_makecell $nfet w 8 l 4 nf 1 topc 1 botc 0]
    set zero_resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w 0.35 l 21.05 nx 2]
    set miller_rows [magic::gencell_makecell $mim w 10 l 10 nx 8 ny 2]
    set miller_spare [magic::gencell_makecell $mim w 10 l 10 nx 2 ny 1]

    load opamp_block
    select top cell
    edit
    units internal
    snap internal

    # Coordinates are internal units of 5 nm. Offsets inside a device are read
    # from the generator's output for the sizes above, so a size change needs them checked.
    set block_right 20956
    set out_strap 20856

    # The tail strap crosses the pair over M2's drain in the lower row and M1's in the
    # upper row, so inn and inp see about the same coupling to it.
    set strap_x [dict create tail 4674 mir 17950 o1 18200]
    set strap_ys [dict create tail {} mir {} o1 {}]

    puts "opamp: placing Cc"

    # Stack two arrays of 8 x 2 units: nz bar, array, out bar, array, nz bar.
    # Each column's top-plate stub and bottom-plate strip reach both ends of its array.
    set cc_pitch 2612
    set cc_columns 8
    set cc_left 0
    set cc_x [expr {$cc_left + 10328}]
    set cc_low 2600
    set cc_high 7580
    set cc_half 2320
    set nz_low {0 200}
    set out_middle {4990 5190}
    set nz_high {9970 10170}
    opamp_place $miller_rows $cc_x $cc_low
    opamp_place $miller_rows $cc_x $cc_high
    set low_top [expr {$cc_low + $cc_half}]
    set high_bottom [expr {$cc_high - $cc_half}]
    for {set column 0} {$column < $cc_columns} {incr column} {
        set stub [expr {$cc_left + 988 + $column * $cc_pitch}]
        set strip [expr {$cc_left + 2268 + $column * $cc_pitch}]
        opamp_paint metal4 $stub [lindex $nz_low 0] [expr {$stub + 104}] [expr {$cc_low - $cc_half}]
        opamp_paint metal4 $strip $low_top [expr {$strip + 104}] $high_bottom
        opamp_paint metal4 $stub [expr {$cc_high + $cc_half}] [expr {$stub + 104}] [lindex $nz_high 1]
    }
    set first_stub [expr {$cc_left + 988}]
    set last_stub [expr {$cc_left + 988 + ($cc_columns - 1) * $cc_pitch + 104}]

    # Join the first columns' top plates past the end of the out bar
    opamp_paint metal4 $first_stub $low_top [expr {$first_stub + 104}] $high_bottom

    # Paint the bars
    opamp_paint metal4 $first_stub [lindex $nz_low 0] $last_stub [lindex $nz_low 1]
    opamp_paint metal4 [expr {$cc_left + 2268}] [lindex $out_middle 0] [expr {$out_strap + 100}] [lindex $out_middle 1]
    opamp_paint metal4 $first_stub [lindex $nz_high 0] $last_stub [lindex $nz_high 1]
    opamp_contact via3 [expr {$out_strap - 70}] [expr {[lindex $out_middle 0] + 30}] \
        [expr {$out_strap + 70}] [expr {[lindex $out_middle 1] - 30}]

    # Place the last two units above the right end, out bar below and nz bar above.
    # Without a second row the generator draws no stubs, so they are painted here.
    set spare_left [expr {$cc_left + $cc_columns * $cc_pitch - 240 - 4984}]
    set spare_x [expr {$spare_left + 2492}]
    set spare_y 11550
    set spare_out {10240 10440}
    set spare_nz {12660 12860}
    opamp_place $miller_spare $spare_x $spare_y
    foreach unit {0 1} {
        set stub [expr {$spare_left + 988 + $unit * $cc_pitch}]
        set strip [expr {$spare_left + 2272 + $unit * $cc_pitch}]
        opamp_paint metal4 $strip [lindex $spare_out 0] [expr {$strip + 96}] [expr {$spare_y - 1028}]
        opamp_paint metal4 $stub [expr {$spare_y + 900}] [expr {$stub + 104}] [lindex $spare_nz 1]
    }

    # Join their top plates to the nz bar below, past the end of their own out bar
    set spare_stub [expr {$spare_left + 988}]
    opamp_paint metal4 $spare_stub [lindex $nz_high 0] [expr {$spare_stub + 104}] [expr {$spare_y - 900}]

    # Paint their bars
    opamp_paint metal4 [expr {$spare_left + 2272}] [lindex $spare_out 0] [expr {$out_strap + 100}] [lindex $spare_out 1]
    opamp_paint metal4 $spare_stub [lindex $spare_nz 0] [expr {$spare_stub + $cc_pitch + 104}] [lindex $spare_nz 1]
    opamp_contact via3 [expr {$out_strap - 70}] [expr {[lindex $spare_out 0] + 30}] \
        [expr {$out_strap + 70}] [expr {[lindex $spare_out 1] - 30}]

    puts "opamp: placing the bias row"

    # Lay out the bias row, M8 central
    set bias_left 900
    set bias_centre 11950
    set bias_pitch 686
    set bias_roles {dummy M5 M7 M5 M7 M5 M8 M5 M7 M5 M7 dummy}
    set bias_right [expr {$bias_left + [llength $bias_roles] * $bias_pitch}]
    set bias_lower [expr {$bias_centre - 1631}]
    set bias_upper [expr {$bias_centre + 1631}]
    set bias_pads [list [expr {$bias_centre + 1505}] [expr {$bias_centre + 1551}]]
    set vdd_y [expr {$bias_centre - 1300}]
    set bias_tail_y [expr {$bias_centre - 850}]
    set out_y [expr {$bias_centre - 373}]
    set unit_x {}
    foreach role $bias_roles {
        lappend unit_x [expr {$bias_left + $bias_pitch / 2 + [llength $unit_x] * $bias_pitch}]
    }

    # Run the row buses
    set m5_x [lmap index [lsearch -all $bias_roles M5] {lindex $unit_x $index}]
    set m7_x [lmap index [lsearch -all $bias_roles M7] {lindex $unit_x $index}]
    opamp_bus metal2 [expr {$bias_left - 40}] $block_right $vdd_y 100
    opamp_bus metal2 [expr {[lindex $m5_x 0] + 189}] [expr {[lindex $m5_x end] + 269}] $bias_tail_y 100
    opamp_bus metal2 [expr {[lindex $m7_x 0] + 189}] [expr {$out_strap + 100}] $out_y 100

    # Place and connect the units
    foreach role $bias_roles x $unit_x {
        opamp_place $bias_unit $x $bias_centre
        if {$role eq "dummy"} {
            set ring [expr {$x == [lindex $unit_x 0] ? $bias_left : $bias_right}]
            lassign [opamp_dummy $ring $x 229 $bias_lower $bias_upper] x1 x2
            opamp_contact via1 $x1 [expr {$vdd_y - 80}] $x2 [expr {$vdd_y + 80}]
        } elseif {$role eq "M8"} {
            opamp_drop via1 [expr {$x - 229}] $vdd_y
            opamp_paint metal1 [expr {$x + 150}] [expr {$bias_centre + 1440}] [expr {$x + 252}] [lindex $bias_pads 1]
        } else {
            opamp_drop via1 [expr {$x - 229}] $vdd_y
            opamp_drop via1 [expr {$x + 229}] [expr {$role eq "M5" ? $bias_tail_y : $out_y}]
        }
    }

    # Tie inner rings to vdd
    for {set x [expr {$bias_left + 2 * $bias_pitch}]} {$x < $bias_right - $bias_pitch} {incr x $bias_pitch} {
        opamp_drop mcon $x $vdd_y
        opamp_drop via1 $x $vdd_y
    }

    # Take the gates to ibias, and ibias under the spare units to the right edge
    set first_gate [lindex $unit_x 1]
    set last_gate [lindex $unit_x end-1]
    opamp_paint metal1 [expr {$first_gate - 196}] [lindex $bias_pads 0] [expr {$last_gate + 196}] [lindex $bias_pads 1]
    set gate_y [expr {$bias_centre + 1528}]
    set ibias_x 9600
    set ibias_y 12300
    opamp_via via1 $last_gate $gate_y
    opamp_bus metal2 [expr {$last_gate - 40}] [expr {$ibias_x + 60}] $gate_y 60
    opamp_paint metal2 [expr {$ibias_x - 60}] [expr {$ibias_y - 60}] [expr {$ibias_x + 60}] [expr {$gate_y + 60}]
    opamp_bus metal2 [expr {$ibias_x - 60}] $block_right $ibias_y 60

    # Place XPD right of the row, above the ibias bus, in a well of its own on vdd
    set pull_x 10100
    set pull_y 12930
    opamp_place $pull_up $pull_x $pull_y

    # Tie its source to its tap ring, then down to the vdd bus under the other buses
    opamp_paint locali [expr {$pull_x - 176}] [expr {$pull_y - 53}] [expr {$pull_x - 62}] [expr {$pull_y - 19}]
    opamp_paint metal1 [expr {$pull_x - 102}] [expr {$vdd_y - 32}] [expr {$pull_x - 56}] [expr {$pull_y - 66}]
    opamp_via via1 [expr {$pull_x - 79}] $vdd_y

    # Drop its drain onto the ibias bus
    opamp_paint metal1 [expr {$pull_x + 56}] [expr {$ibias_y - 32}] [expr {$pull_x + 102}] [expr {$pull_y - 66}]
    opamp_via via1 [expr {$pull_x + 79}] $ibias_y

    # Run en from its gate to the right edge
    set en_y [expr {$pull_y + 70}]
    opamp_via via1 $pull_x $en_y
    opamp_bus metal2 [expr {$pull_x - 32}] $block_right $en_y 40

    puts "opamp: placing the input pair"

    # Lay out the pair's columns, ring to ring
    set pair_left 900
    set pair_base 14800
    set pair_pitch 4212
    set pair_bounds [list $pair_left]
    set pair_columns {}
    set x $pair_left
    foreach width {1086 3660 3660 3660 3660 1086} {
        lappend pair_columns [expr {$x + $width / 2}]
        incr x $width
        lappend pair_bounds $x
    }
    set pair_right [lindex $pair_bounds end]

    # Set gate lines. Each input takes the inner line of one row and the outer line of
    # the other, so both see the same capacitance to ground, which sets the CMRR.
    set bottom_ring $pair_base
    set top_ring [expr {$pair_base + 2 * $pair_pitch}]
    set gate_lines [dict create \
        down [dict create inp [expr {$bottom_ring - 240}] inn [expr {$bottom_ring - 480}]] \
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
            set x2 [expr {max([dict get $strap_x $net] + 50, $pair_right + 40)}]
            opamp_bus metal2 [expr {$pair_left - 40}] $x2 $y 100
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
            opamp_bus metal2 [expr {[dict get $gate_strap_x $net] - 50}] $gate_end $y 40
            opamp_via via2 [dict get $gate_strap_x $net] $y
        }
    }

    # Join the rows' gate lines
    foreach net {inn inp} {
        set x [dict get $gate_strap_x $net]
        opamp_paint metal3 [expr {$x - 50}] [expr {[dict get $gate_lines down $net] - 40}] \
            [expr {$x + 50}] [expr {[dict get $gate_lines up $net] + 40}]
    }

    # Bring the inputs to the left edge at the capacitor array's pin heights.
    # The top script places the block 3.5 um up, so these sit 88.45 um and 79.95 um up in the core.
    set input_y [dict create inn 16990 inp 15290]
    foreach net {inn inp} {
        set x [dict get $gate_strap_x $net]
        set y [dict get $input_y $net]
        opamp_bus metal2 0 [expr {$x + 37}] $y 60
        opamp_via via2 $x $y
    }

    # Drop the tail to the bias row
    set tail_x [dict get $strap_x tail]
    opamp_via via2 $tail_x $bias_tail_y
    dict lappend strap_ys tail $bias_tail_y

    puts "opamp: placing the mirror load"

    # Lay out the load as two rows of four fingers, crossed.
    # Row A runs mir n3a vss n4a o1 and row B the reverse, so M3 and M4 share a centroid.
    set load_left 900
    set load_base 23950
    set load_pitch 3352
    set load_centre [expr {$load_left + 686 + 8230}]
    set load_right [expr {$load_left + 2 * 686 + 16460}]
    set load_dummies [list [expr {$load_left + 343}] [expr {$load_left + 686 + 16460 + 343}]]
    set load_strips {-8116 -4058 0 4058 8116}
    set load_strap_x [dict create n3a 19050 n4a 19300]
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

        # Run the row buses out to the straps
        foreach net {mir n3a n4a o1} {
            set xs {}
            foreach offset $load_strips strip_net $nets {
                if {$strip_net eq $net} {lappend xs [expr {$load_centre + $offset}]}
            }
            set x1 [expr {[lindex $xs 0] - 40}]
            set x2 [expr {[lindex $xs end] + 40}]
            set y [dict get $bus_y $net]
            foreach straps [list $strap_x $load_strap_x] {
                if {[dict exists $straps $net]} {
                    set x [dict get $straps $net]
                    set x1 [expr {min($x1, $x - 50)}]
                    set x2 [expr {max($x2, $x + 50)}]
                    opamp_via via2 $x $y
                }
            }
            if {[dict exists $strap_x $net]} {
                dict lappend strap_ys $net $y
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

    # Place Rz right of the pair, its ends at the bottom
    set rz_x 18700
    set rz_y 15700
    opamp_place $zero_resistor $rz_x $rz_y

    # Join the segments in series at the top
    opamp_paint metal1 [expr {$rz_x - 108}] [expr {$rz_y + 2094}] [expr {$rz_x + 108}] [expr {$rz_y + 2515}]

    # Tap o1 from its strap
    set o1_x [dict get $strap_x o1]
    set rz_o1_y 13450
    opamp_via via1 [expr {$rz_x - 83}] $rz_o1_y
    opamp_via via2 $o1_x $rz_o1_y
    opamp_bus metal2 [expr {$o1_x - 37}] [expr {$rz_x - 83 + 32}] $rz_o1_y 40
    dict lappend strap_ys o1 $rz_o1_y

    # Drop nz onto the spare units' nz bar. The via3 sits on a riser above the bar,
    # because its metal3 pad must keep 1.34 um from their MiM (capm.11).
    set nz_x [expr {$rz_x + 83}]
    set nz_y 13250
    set nz_drop 19100
    set riser_y [expr {[lindex $spare_nz 1] + 140}]
    opamp_via via1 $nz_x $nz_y
    opamp_bus metal2 [expr {$nz_x - 32}] [expr {$nz_drop + 37}] $nz_y 40
    opamp_via via2 $nz_drop $nz_y
    opamp_paint metal3 [expr {$nz_drop - 38}] [expr {$riser_y - 38}] [expr {$nz_drop + 38}] $nz_y
    opamp_via via3 $nz_drop $riser_y
    opamp_paint metal4 [expr {$nz_drop - 52}] [lindex $spare_nz 1] [expr {$nz_drop + 52}] [expr {$riser_y + 34}]

    # Place M6 under the rail, beside Rz
    set m6_x 19900
    set m6_y [expr {$load_base - 1550}]
    opamp_place $second_stage $m6_x $m6_y

    # Take o1 to the M6 gate
    set m6_gate_y [expr {$m6_y + 824}]
    opamp_via via1 $m6_x $m6_gate_y
    opamp_via via2 $o1_x $m6_gate_y
    opamp_bus metal2 [expr {$o1_x - 37}] [expr {$m6_x + 32}] $m6_gate_y 40
    dict lappend strap_ys o1 $m6_gate_y

    # Tie Rz and M6 to vss through a column from the rail
    set vss_x 19150
    opamp_paint metal1 [expr {$vss_x - 30}] [expr {$rz_y + 1000}] [expr {$vss_x + 30}] [expr {$rail_y + 100}]
    opamp_via via1 $vss_x $rail_y
    opamp_paint metal1 [expr {$rz_x + 202}] [expr {$rz_y + 1000}] [expr {$vss_x + 30}] [expr {$rz_y + 1400}]
    opamp_contact mcon [expr {$rz_x + 214}] [expr {$rz_y + 1012}] [expr {$rz_x + 248}] [expr {$rz_y + 1388}]
    opamp_paint metal1 [expr {$vss_x - 30}] [expr {$m6_y - 770}] [expr {$m6_x - 406}] [expr {$m6_y + 300}]
    opamp_contact mcon [expr {$m6_x - 560}] [expr {$m6_y - 758}] [expr {$m6_x - 526}] [expr {$m6_y + 288}]

    # Take M6's drain to out
    opamp_drop via1 [expr {$m6_x + 429}] $m6_y
    opamp_bus metal2 [expr {$m6_x + 389}] [expr {$out_strap + 100}] $m6_y 100

    puts "opamp: drawing the straps"

    # Draw the pair's straps
    foreach net {tail mir o1} {
        set x [dict get $strap_x $net]
        set ys [lsort -integer [dict get $strap_ys $net]]
        opamp_paint metal3 [expr {$x - 50}] [expr {[lindex $ys 0] - 50}] \
            [expr {$x + 50}] [expr {[lindex $ys end] + 50}]
    }

    # Take out down the right edge
    opamp_paint metal3 [expr {$out_strap - 100}] 0 [expr {$out_strap + 100}] [expr {$m6_y + 100}]
    foreach y [list $out_y $m6_y] {
        opamp_via via2 $out_strap $y
    }

    # Paint and return the pins
    set pins [dict create \
        inp [list metal2 0 [expr {[dict get $input_y inp] - 60}] 120 [expr {[dict get $input_y inp] + 60}]] \
        inn [list metal2 0 [expr {[dict get $input_y inn] - 60}] 120 [expr {[dict get $input_y inn] + 60}]] \
        out [list metal3 [expr {$out_strap - 100}] 0 [expr {$out_strap + 100}] 200] \
        ibias [list metal2 [expr {$block_right - 200}] [expr {$ibias_y - 60}] $block_right [expr {$ibias_y + 60}]] \
        en [list metal2 [expr {$block_right - 200}] [expr {$en_y - 40}] $block_right [expr {$en_y + 40}]] \
        vdd [list metal2 [expr {$block_right - 200}] [expr {$vdd_y - 100}] $block_right [expr {$vdd_y + 100}]] \
        vss [list metal2 [expr {$block_right - 200}] [expr {$rail_y - 100}] $block_right [expr {$rail_y + 100}]] \
        tail [list metal3 [expr {$tail_x - 50}] 12000 [expr {$tail_x + 50}] 12200] \
        o1 [list metal3 [expr {$o1_x - 50}] 20000 [expr {$o1_x + 50}] 20200] \
        mir [list metal3 [expr {[dict get $strap_x mir] - 50}] 20000 [expr {[dict get $strap_x mir] + 50}] 20200]]
    dict for {name pin} $pins {
        opamp_paint {*}$pin
    }

    units {*}$saved_units
    snap $saved_snap
    puts "opamp: done"
    return $pins
}
