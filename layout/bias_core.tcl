# Bias core transistors

source [file join [file dirname [info script]] wiring.tcl]

# Join the pads of a run of rows on one side
proc bias_core_join {x1 x2 low high half} {
    wiring_paint metal1 $x1 [expr {$low - $half}] $x2 [expr {$high + $half}]
}

# Fill the poly between the rows of one gate plate
proc bias_core_plate {x1 x2 rows half} {
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        wiring_paint poly $x1 [expr {$low + $half}] $x2 [expr {$high - $half}]
    }
}

proc draw_bias_core {} {
    set saved_units [units]
    set saved_snap [snap]
    puts "bias_core: generating devices"

    # Generate devices without rings, because each column draws its own well and tap.
    # The shift is the device origin's offset above its channel centre.
    set pfet sky130::sky130_fd_pr__pfet_01v8
    set nfet sky130::sky130_fd_pr__nfet_01v8
    set unit [list [magic::gencell_makecell $pfet w 0.5 l 4 nf 1 guard 0 topc 0 botc 0] 0]
    set unit_up [list [magic::gencell_makecell $pfet w 0.5 l 4 nf 1 guard 0 topc 1 botc 0] 36]
    set unit_down [list [magic::gencell_makecell $pfet w 0.5 l 4 nf 1 guard 0 topc 0 botc 1] -36]
    set long [list [magic::gencell_makecell $pfet w 0.42 l 16 nf 1 guard 0 topc 0 botc 0] 0]
    set long_up [list [magic::gencell_makecell $pfet w 0.42 l 16 nf 1 guard 0 topc 1 botc 0] 36]
    set long_down [list [magic::gencell_makecell $pfet w 0.42 l 16 nf 1 guard 0 topc 0 botc 1] -36]
    set inverter_p [list [magic::gencell_makecell $pfet w 0.42 l 1 nf 1 guard 0 topc 0 botc 1] -36]
    set inverter_n [list [magic::gencell_makecell $nfet w 0.42 l 1 nf 1 guard 0 topc 1 botc 0] 31]
    set sense_diode [list [magic::gencell_makecell $nfet w 0.42 l 4 nf 1 guard 0 topc 1 botc 0] 31]
    set kill_device [list [magic::gencell_makecell $nfet w 1.68 l 4 nf 1 guard 0 topc 0 botc 1] -31]

    load bias_core_block
    select top cell
    edit
    units internal
    snap internal

    # Coordinates are internal units of 5 nm. Offsets inside a device are read
    # from the generator's output for the sizes above, so a size change needs them checked.
    set right_edge 5900

    puts "bias_core: placing the mirror column"

    # Stack the 0.5/4 units in one column, diodes in the middle and a dummy at each end.
    # Each output's units sit on both sides of the diodes, at nearly the same mean distance.
    set column_x 700
    set roles {
        dummy sense vr vr icm idac vr icm idac vr idac vr diode
        diode vr icm vr idac icm vr idac icm vr vr bias dummy
    }
    set rows {310}
    foreach step [concat 200 [lrepeat 11 154] 228 [lrepeat 11 154] 200] {
        lappend rows [expr {[lindex $rows end] + $step}]
    }
    set bottom_row [lindex $rows 0]
    set top_row [lindex $rows end]
    set left_pad [list [expr {$column_x - 452}] [expr {$column_x - 406}]]
    set right_pad [list [expr {$column_x + 406}] [expr {$column_x + 452}]]
    set gate_half 396

    # Draw the well and its tap on the left, under the vdd strip
    wiring_paint nwell 104 150 1194 [expr {$top_row + 150}]
    wiring_tap_strip n 140 200 174 [expr {$top_row + 94}]
    wiring_paint metal1 120 20 [lindex $left_pad 0] [expr {$top_row + 137}]

    # Place the units
    foreach role $roles y $rows index [lsearch -all $roles *] {
        if {$index == 0 || $index == 13} {
            set device $unit_down
        } elseif {$index == 12 || $index == [llength $roles] - 1} {
            set device $unit_up
        } else {
            set device $unit
        }
        wiring_device $device $column_x $y
    }

    # Join the gates of the 24 active units into one plate
    bias_core_plate [expr {$column_x - 400}] [expr {$column_x + 400}] [lrange $rows 1 12] 50
    bias_core_plate [expr {$column_x - 400}] [expr {$column_x + 400}] [lrange $rows 13 24] 50

    # Tie each dummy's gate contact to its drain and to the vdd strip
    foreach y [list $bottom_row $top_row] side {-1 1} {
        set contact [expr {$y + 114 * $side}]
        set span [lsort -integer [list [expr {$y - 50 * $side}] [expr {$contact + 23 * $side}]]]
        wiring_paint metal1 [expr {$column_x + $gate_half}] [lindex $span 0] [lindex $right_pad 1] [lindex $span 1]
        wiring_paint metal1 [lindex $left_pad 0] [expr {$contact - 23}] \
            [expr {$column_x - $gate_half}] [expr {$contact + 23}]
    }

    # Tie both diode drains to their shared gate contact, and lift the gate to metal3
    set diode_low [lindex $rows 12]
    set diode_high [lindex $rows 13]
    set gate_y [expr {$diode_low + 114}]
    wiring_paint metal1 [expr {$column_x + $gate_half}] [expr {$diode_low - 50}] \
        [lindex $right_pad 1] [expr {$diode_high + 50}]
    set gate_x 400
    wiring_lift $gate_x $gate_y
    wiring_paint metal3 0 [expr {$gate_y - 40}] [expr {$gate_x + 33}] [expr {$gate_y + 40}]

    # Run the output tracks over the gates, down to the bottom edge.
    # Each drain reaches its track on a metal1 stub under the tracks to its right.
    set tracks [dict create vr 1000 idac 850 icm 700]
    dict for {net x} $tracks {
        set top 0
        foreach role $roles y $rows {
            if {$role ne $net} continue
            wiring_paint metal1 [expr {$x - 32}] [expr {$y - 32}] [lindex $right_pad 1] [expr {$y + 32}]
            wiring_via via1 $x $y
            set top [expr {max($top, $y + 32)}]
        }
        wiring_paint metal2 [expr {$x - 40}] 0 [expr {$x + 40}] $top
        dict set track_top $net $top
    }

    puts "bias_core: placing the start-up stacks"

    # Stack the trickle devices (S3 S2 S1, gates on run) below the pull-up devices
    # (SU4 to SU11, gates on vss), all 0.42/16. The two vdd sources meet on the right.
    set stack_x 3050
    set stack_rows {380 520 660 838 978 1118 1258 1398 1538 1678 1818}
    set stack_half 1600
    set stack_left [list [expr {$stack_x - 1652}] [expr {$stack_x - 1606}]]
    set stack_right [list [expr {$stack_x + 1606}] [expr {$stack_x + 1652}]]
    set stack_gate [list [expr {$stack_x - 1596}] [expr {$stack_x + 1596}]]
    foreach y $stack_rows index [lsearch -all $stack_rows *] {
        if {$index == 0} {
            set device $long_down
        } elseif {$index == [llength $stack_rows] - 1} {
            set device $long_up
        } else {
            set device $long
        }
        wiring_device $device $stack_x $y
    }
    bias_core_plate [expr {$stack_x - $stack_half}] [expr {$stack_x + $stack_half}] [lrange $stack_rows 0 2] 42
    bias_core_plate [expr {$stack_x - $stack_half}] [expr {$stack_x + $stack_half}] [lrange $stack_rows 3 end] 42

    # Draw the well from the mirror column to the inverter, and the tap along the bottom
    wiring_paint nwell 1100 120 [expr {$stack_x + 1694}] 1960
    wiring_tap_strip n [expr {$stack_x - 1658}] 160 [expr {$stack_x + 1658}] 194

    # Chain the stacks: left joins s3, s1, p1, p3, p5, p7 and right joins s2, vdd, p2, p4, p6, kill
    set row [lindex $stack_rows 0]
    bias_core_join {*}$stack_left $row $row 42
    foreach pair {{1 2} {3 4} {5 6} {7 8} {9 10}} {
        lassign $pair low high
        bias_core_join {*}$stack_left [lindex $stack_rows $low] [lindex $stack_rows $high] 42
    }
    foreach pair {{0 1} {2 3} {4 5} {6 7} {8 9} {10 10}} {
        lassign $pair low high
        bias_core_join {*}$stack_right [lindex $stack_rows $low] [lindex $stack_rows $high] 42
    }

    puts "bias_core: placing the inverter and the sense devices"

    # Place the inverter's pfet in the stack's well and its nfet above, drains joined on the right
    set inverter_x 5000
    set inverter_p_y 420
    set inverter_n_y 640
    wiring_device $inverter_p $inverter_x $inverter_p_y
    wiring_device $inverter_n $inverter_x $inverter_n_y
    wiring_paint nwell [expr {$stack_x + 1600}] 120 5220 524
    wiring_paint metal1 [expr {$inverter_x + 106}] [expr {$inverter_p_y - 42}] \
        [expr {$inverter_x + 152}] [expr {$inverter_n_y + 42}]

    # Place the sense diode below the kill device, sharing its gate contact
    set sense_x 5300
    set sense_y 890
    set kill_y 1210
    set sense_gate_y [expr {$sense_y + 97}]
    wiring_device $sense_diode $sense_x $sense_y
    wiring_device $kill_device $sense_x $kill_y
    wiring_paint metal1 [expr {$sense_x + 396}] [expr {$sense_y - 42}] \
        [expr {$sense_x + 452}] [expr {$sense_gate_y + 23}]

    # Tap the nfets from above and tie their sources to the tap on a strip at the left
    set ground_x {4770 4820}
    set tap_y {1450 1484}
    wiring_tap_strip p [expr {$sense_x - 458}] [lindex $tap_y 0] [expr {$sense_x + 458}] [lindex $tap_y 1]
    wiring_paint metal1 [lindex $ground_x 0] [expr {[lindex $tap_y 0] - 16}] $right_edge [expr {[lindex $tap_y 1] + 16}]
    set plate_contact [expr {[lindex $stack_rows end] + 106}]
    wiring_paint metal1 [lindex $ground_x 0] [expr {$inverter_n_y - 42}] \
        [lindex $ground_x 1] [expr {$plate_contact + 23}]
    foreach {y half} [list $inverter_n_y 42 $sense_y 42 $kill_y 168] {
        wiring_paint metal1 [lindex $ground_x 1] [expr {$y - $half}] [expr {$sense_x - 452}] [expr {$y + $half}]
    }

    # Tie the pull-up gates to vss
    wiring_paint metal1 [lindex $stack_gate 1] [expr {$plate_contact - 23}] \
        [lindex $ground_x 1] [expr {$plate_contact + 23}]

    puts "bias_core: wiring the start-up nets"

    # Tie the mirror strip, the stack tap, the stack sources and the inverter source to the vdd strap
    wiring_paint metal1 120 20 [expr {$stack_x + 1658}] 140
    wiring_paint metal1 [expr {$stack_x - 1658}] 20 [expr {$stack_x + 1658}] 200
    wiring_paint metal2 1080 0 $right_edge 160
    wiring_contact via1 1100 50 [expr {$stack_x + 1630}] 110
    set stack_vdd_x [expr {$stack_x + 1629}]
    wiring_via via1 $stack_vdd_x 749
    wiring_paint metal2 [expr {$stack_vdd_x - 32}] 0 [expr {$stack_vdd_x + 32}] 781
    set inverter_vdd_x [expr {$inverter_x - 129}]
    wiring_via via1 $inverter_vdd_x $inverter_p_y
    wiring_paint metal2 [expr {$inverter_vdd_x - 32}] 0 [expr {$inverter_vdd_x + 32}] [expr {$inverter_p_y + 32}]

    # Join kill from the pull-up stack to the kill device's drain and both inverter gates
    set kill_right [expr {$sense_x + 429}]
    set kill_top [lindex $stack_rows end]
    wiring_via via1 $stack_vdd_x $kill_top
    wiring_via via1 $kill_right $kill_y
    wiring_via via1 $inverter_x [expr {$inverter_p_y - 106}]
    wiring_via via1 $inverter_x [expr {$inverter_n_y + 97}]
    wiring_paint metal2 [expr {$stack_vdd_x - 32}] [expr {$kill_top - 32}] [expr {$kill_right + 32}] [expr {$kill_top + 32}]
    set kill_bar [expr {$inverter_n_y + 97}]
    wiring_paint metal2 [expr {$kill_right - 32}] [expr {$kill_bar - 32}] [expr {$kill_right + 32}] [expr {$kill_top + 32}]
    wiring_paint metal2 [expr {$inverter_x - 32}] [expr {$kill_bar - 32}] [expr {$kill_right + 32}] [expr {$kill_bar + 32}]
    wiring_paint metal2 [expr {$inverter_x - 32}] [expr {$inverter_p_y - 138}] \
        [expr {$inverter_x + 32}] [expr {$kill_bar + 32}]

    # Take run from the inverter drains to the trickle stack's gate contact
    set run_x [expr {$inverter_x + 129}]
    set run_y 520
    set run_drop 4500
    set run_gate_y [expr {[lindex $stack_rows 0] - 106}]
    wiring_lift $run_x $run_y
    wiring_lift $run_drop $run_gate_y
    wiring_paint metal3 [expr {$run_drop - 40}] [expr {$run_y - 40}] [expr {$run_x + 33}] [expr {$run_y + 40}]
    wiring_paint metal3 [expr {$run_drop - 40}] [expr {$run_gate_y - 33}] [expr {$run_drop + 40}] [expr {$run_y + 40}]

    # Take sense from the column's bottom unit over the stacks to the shared gate contact
    set sense_row [lindex $rows [lsearch $roles sense]]
    set sense_via 1200
    wiring_paint metal1 [lindex $right_pad 1] [expr {$sense_row - 32}] [expr {$sense_via + 32}] [expr {$sense_row + 32}]
    wiring_lift $sense_via $sense_row
    wiring_lift $sense_x $sense_gate_y
    wiring_paint metal3 [expr {$sense_via - 40}] [expr {$sense_row - 33}] [expr {$sense_via + 40}] [expr {$sense_gate_y + 40}]
    wiring_paint metal3 [expr {$sense_via - 40}] [expr {$sense_gate_y - 40}] [expr {$sense_x + 33}] [expr {$sense_gate_y + 40}]

    # Run the tail unit's bias riser down beside the column, past the servo's join
    set bias_x 1310
    set bias_low [lindex $rows 12]
    set bias_high [lindex $rows [lsearch $roles bias]]
    wiring_via via1 [expr {$column_x + 429}] $bias_high
    wiring_paint metal2 [expr {$column_x + 397}] [expr {$bias_high - 32}] [expr {$bias_x + 40}] [expr {$bias_high + 32}]
    wiring_paint metal2 [expr {$bias_x - 40}] [expr {$bias_low - 32}] [expr {$bias_x + 40}] [expr {$bias_high + 32}]

    # Take the trickle stack's output (s3) down and along the bottom to the right edge.
    # The EN switch that joins it to bias sits in the mode block beyond that edge. The wire
    # passes under the drop of run, then steps up to clear the vdd riser's via stack, which
    # the bias block places under this cell's right end.
    set s3_x [expr {[lindex $stack_left 0] + 23}]
    set s3_row [lindex $stack_rows 0]
    set s3_low 100
    set s3_step_x 4650
    set s3_y 240
    wiring_lift $s3_x $s3_row
    wiring_paint metal3 [expr {$s3_x - 40}] [expr {$s3_low - 40}] [expr {$s3_x + 40}] [expr {$s3_row + 33}]
    wiring_paint metal3 [expr {$s3_x - 40}] [expr {$s3_low - 40}] [expr {$s3_step_x + 40}] [expr {$s3_low + 40}]
    wiring_paint metal3 [expr {$s3_step_x - 40}] [expr {$s3_low - 40}] [expr {$s3_step_x + 40}] [expr {$s3_y + 40}]
    wiring_paint metal3 [expr {$s3_step_x - 40}] [expr {$s3_y - 40}] $right_edge [expr {$s3_y + 40}]

    # Lift the ground row to its pin at the right edge
    set ground_y [expr {([lindex $tap_y 0] + [lindex $tap_y 1]) / 2}]
    wiring_via via1 5850 $ground_y
    wiring_paint metal2 5800 [expr {$ground_y - 40}] $right_edge [expr {$ground_y + 40}]

    select clear
    units {*}$saved_units
    snap $saved_snap
    puts "bias_core: done"

    set pins [dict create \
        vdd [list metal2 1080 0 $right_edge 160] \
        vss [list metal2 5800 [expr {$ground_y - 40}] $right_edge [expr {$ground_y + 40}]] \
        vr [list metal2 960 0 1040 80] \
        idac [list metal2 810 0 890 80] \
        icm [list metal2 660 0 740 80] \
        gate [list metal3 0 [expr {$gate_y - 40}] 80 [expr {$gate_y + 40}]] \
        s3 [list metal3 [expr {$right_edge - 80}] [expr {$s3_y - 40}] $right_edge [expr {$s3_y + 40}]] \
        vr_riser [list metal2 960 0 1040 [dict get $track_top vr]] \
        bias_riser [list metal2 [expr {$bias_x - 40}] [expr {$bias_low - 32}] \
            [expr {$bias_x + 40}] [expr {$bias_high + 32}]] \
        bbox [list 0 0 $right_edge [expr {$top_row + 150}]]]
    return $pins
}
