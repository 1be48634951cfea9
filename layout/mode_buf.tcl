# Mode buffers and EN switches

source [file join [file dirname [info script]] wiring.tcl]

# Drop from metal3 to a device pad on metal1
proc mode_buf_drop {x y} {
    wiring_via via1 $x $y
    wiring_via via2 $x $y
}

proc draw_mode_buf {} {
    set saved_units [units]
    set saved_snap [snap]
    puts "mode_buf: generating devices"

    # Generate devices without rings; the rows share one well and two tap strips.
    # The shift is the device origin's offset above its channel centre.
    set pfet sky130::sky130_fd_pr__pfet_01v8
    set nfet sky130::sky130_fd_pr__nfet_01v8
    set buffer_p [list [magic::gencell_makecell $pfet w 0.84 l 0.5 nf 1 guard 0 topc 1 botc 0] 36]
    set buffer_n [list [magic::gencell_makecell $nfet w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 0] 0]
    set switch_p [list [magic::gencell_makecell $pfet w 0.42 l 1 nf 1 guard 0 topc 1 botc 0] 36]
    set switch_n [list [magic::gencell_makecell $nfet w 0.42 l 1 nf 1 guard 0 topc 0 botc 1] -31]

    load mode_block
    select top cell
    edit
    units internal
    snap internal

    # Coordinates are internal units of 5 nm. Offsets inside a device are read
    # from the generator's output for the sizes above, so a size change needs them checked.
    # The pfets sit in the lower row and the nfets above. Each buffer's nfet has no gate
    # contact of its own, because two contacts between the rows would sit 0.155 um apart.
    set right_edge 2900
    set row_p 800
    set row_n 1110
    set vdd_top 160
    set vss_low 1250
    set vss_high 1507

    puts "mode_buf: placing the buffers"

    # Place the three inverters: cancel_gate, settle_gate and en_n from left to right
    set buffers [dict create cancel 300 settle 700 en 1100]
    dict for {name x} $buffers {
        wiring_device $buffer_p $x $row_p
        wiring_device $buffer_n $x $row_n

        # Carry the gate poly up to the nfet, and widen the contact to the left for the input via
        wiring_paint poly [expr {$x - 50}] [expr {$row_p + 160}] [expr {$x + 50}] [expr {$row_n - 42}]
        wiring_paint metal1 [expr {$x - 200}] [expr {$row_p + 125}] [expr {$x + 46}] [expr {$row_p + 215}]
        wiring_stack [expr {$x - 150}] [expr {$row_p + 175}] metal1 metal4

        # Join the drains on metal2 and lift the output at the pfet's drain
        wiring_via via1 [expr {$x + 84}] $row_p
        wiring_via via1 [expr {$x + 84}] $row_n
        wiring_paint metal2 [expr {$x + 52}] [expr {$row_p - 32}] [expr {$x + 116}] [expr {$row_n + 32}]
        wiring_stack [expr {$x + 84}] $row_p metal2 metal4

        # Tie the sources to the tap strips
        wiring_paint metal1 [expr {$x - 102}] 630 [expr {$x - 56}] $row_p
        wiring_paint metal1 [expr {$x - 102}] $row_n [expr {$x - 56}] 1297
    }

    puts "mode_buf: placing the EN switches"

    # Place the trickle switch and the mirror-gate pull-up in the pfet row, the n1
    # pull-down at the end of the nfet row
    set switch_x 1500
    set pull_up_x 1900
    set pull_down_x 2300
    wiring_device $switch_p $switch_x $row_p
    wiring_device $switch_p $pull_up_x $row_p
    wiring_device $switch_n $pull_down_x $row_n

    # Extend each gate contact away from the pads to its via
    foreach x [list $switch_x $pull_up_x] {
        wiring_paint metal1 [expr {$x - 80}] [expr {$row_p + 83}] $x [expr {$row_p + 215}]
        wiring_stack [expr {$x - 40}] [expr {$row_p + 175}] metal1 metal4
    }
    wiring_paint metal1 [expr {$pull_down_x - 40}] [expr {$row_n - 210}] [expr {$pull_down_x + 40}] [expr {$row_n - 74}]
    wiring_stack $pull_down_x [expr {$row_n - 170}] metal1 metal4

    # Drop the analog nets onto the switch pads on metal3
    set s3_x [expr {$switch_x - 129}]
    set bias_x [expr {$switch_x + 129}]
    set gate_x [expr {$pull_up_x + 129}]
    set n1_x [expr {$pull_down_x + 129}]
    mode_buf_drop $s3_x $row_p
    mode_buf_drop $bias_x $row_p
    mode_buf_drop $gate_x $row_p
    mode_buf_drop $n1_x $row_n
    set s3_y 240
    wiring_paint metal3 0 [expr {$s3_y - 40}] [expr {$s3_x + 40}] [expr {$s3_y + 40}]
    wiring_paint metal3 [expr {$s3_x - 40}] [expr {$s3_y - 40}] [expr {$s3_x + 40}] [expr {$row_p + 33}]
    foreach {x y} [list $bias_x $row_p $gate_x $row_p $n1_x $row_n] {
        wiring_paint metal3 [expr {$x - 40}] [expr {$y - 33}] [expr {$x + 40}] $vss_high
    }

    # Tie the pull-up's source to the tap strip and the pull-down's source to the vss strip
    wiring_paint metal1 [expr {$pull_up_x - 152}] 630 [expr {$pull_up_x - 106}] $row_p
    wiring_paint metal1 [expr {$pull_down_x - 152}] $row_n [expr {$pull_down_x - 106}] 1297

    puts "mode_buf: drawing the well, taps and supplies"

    # Draw the well over the pfet row with its tap strip along the bottom
    wiring_paint nwell 84 584 2100 990
    wiring_tap_strip n 120 620 2064 654
    wiring_paint metal2 0 0 $right_edge $vdd_top
    foreach x {480 2030} {
        wiring_via via1 $x 637
        wiring_paint metal2 [expr {$x - 32}] 0 [expr {$x + 32}] 669
    }

    # Tap the substrate above the nfet row, under the vss strip
    wiring_tap_strip p 150 1280 2500 1314
    wiring_paint metal2 0 $vss_low $right_edge $vss_high
    foreach x {450 850 1300 1700 2300} {
        wiring_via via1 $x 1297
    }

    puts "mode_buf: wiring the mode nets"

    # settle, from the bottom edge into the settle buffer
    set settle_x 2450
    set settle_y 150
    set settle_in [expr {[dict get $buffers settle] - 150}]
    wiring_run metal4 80 $settle_x 0 $settle_x $settle_y
    wiring_run metal4 80 $settle_x $settle_y $settle_in $settle_y
    wiring_run metal4 80 $settle_in $settle_y $settle_in [expr {$row_p + 175}]

    # en, from the bottom edge into the en buffer and the mirror-gate pull-up
    set en_x 2750
    set en_y 350
    set en_in [expr {[dict get $buffers en] - 150}]
    set pull_up_in [expr {$pull_up_x - 40}]
    wiring_run metal4 80 $en_x 0 $en_x $en_y
    wiring_run metal4 80 $en_x $en_y $en_in $en_y
    foreach x [list $en_in $pull_up_in] {
        wiring_run metal4 80 $x $en_y $x [expr {$row_p + 175}]
    }

    # en_n, from its buffer over the row into the trickle switch and the n1 pull-down
    set en_n_out [expr {[dict get $buffers en] + 84}]
    set high_y 1130
    wiring_run metal4 80 $en_n_out $row_p $en_n_out $high_y
    wiring_run metal4 80 $en_n_out $high_y $pull_down_x $high_y
    wiring_run metal4 80 [expr {$switch_x - 40}] $high_y [expr {$switch_x - 40}] [expr {$row_p + 175}]
    wiring_run metal4 80 $pull_down_x $high_y $pull_down_x [expr {$row_n - 170}]

    # settle_gate, from its buffer into the cancel buffer and out at the left edge
    set settle_out [expr {[dict get $buffers settle] + 84}]
    set cancel_in [expr {[dict get $buffers cancel] - 150}]
    wiring_run metal4 80 $settle_out $row_p $settle_out $high_y
    wiring_paint metal4 0 [expr {$high_y - 40}] [expr {$settle_out + 40}] [expr {$high_y + 40}]
    wiring_run metal4 80 $cancel_in [expr {$row_p + 175}] $cancel_in $high_y

    # cancel_gate, out at the left edge below it
    set cancel_out [expr {[dict get $buffers cancel] + 84}]
    wiring_paint metal4 0 [expr {$row_p - 40}] $cancel_out [expr {$row_p + 40}]

    select clear
    units {*}$saved_units
    snap $saved_snap
    puts "mode_buf: done"

    set pins [dict create \
        vdd [list metal2 0 0 $right_edge $vdd_top] \
        vss [list metal2 0 $vss_low $right_edge $vss_high] \
        s3 [list metal3 0 [expr {$s3_y - 40}] 80 [expr {$s3_y + 40}]] \
        bias [list metal3 [expr {$bias_x - 40}] [expr {$vss_high - 80}] [expr {$bias_x + 40}] $vss_high] \
        gate [list metal3 [expr {$gate_x - 40}] [expr {$vss_high - 80}] [expr {$gate_x + 40}] $vss_high] \
        n1 [list metal3 [expr {$n1_x - 40}] [expr {$vss_high - 80}] [expr {$n1_x + 40}] $vss_high] \
        en [list metal4 [expr {$en_x - 40}] 0 [expr {$en_x + 40}] 80] \
        settle [list metal4 [expr {$settle_x - 40}] 0 [expr {$settle_x + 40}] 80] \
        settle_gate [list metal4 0 [expr {$high_y - 40}] 80 [expr {$high_y + 40}]] \
        cancel_gate [list metal4 0 [expr {$row_p - 40}] 80 [expr {$row_p + 40}]] \
        bbox [list 0 0 $right_edge $vss_high]]
    return $pins
}
