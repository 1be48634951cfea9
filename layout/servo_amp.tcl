# Bias servo amplifier transistors

source [file join [file dirname [info script]] wiring.tcl]

# Tie a dummy's gate contact to its right pad and to the source strip on its left
proc servo_amp_dummy {centre half pads contact gate_half y} {
    lassign $pads left right
    set span [lsort -integer [list [expr {$y - $half}] [expr {$y + $half}] \
        [expr {$contact - 23}] [expr {$contact + 23}]]]
    wiring_paint metal1 [expr {$centre + $gate_half}] [lindex $span 0] $right [lindex $span end]
    wiring_paint metal1 $left [expr {$contact - 23}] [expr {$centre - $gate_half}] [expr {$contact + 23}]
}

proc draw_servo_amp {} {
    set saved_units [units]
    set saved_snap [snap]
    puts "servo_amp: generating devices"

    # Generate devices without rings, because each column draws its own well and tap.
    # The shift is the device origin's offset above its channel centre.
    set lvt sky130::sky130_fd_pr__pfet_01v8_lvt
    set nfet sky130::sky130_fd_pr__nfet_01v8
    set pair_up [list [magic::gencell_makecell $lvt w 1 l 8 nf 1 guard 0 topc 1 botc 0] 36]
    set pair_down [list [magic::gencell_makecell $lvt w 1 l 8 nf 1 guard 0 topc 0 botc 1] -36]
    set load_up [list [magic::gencell_makecell $nfet w 0.84 l 8 nf 1 guard 0 topc 1 botc 0] 31]
    set load_down [list [magic::gencell_makecell $nfet w 0.84 l 8 nf 1 guard 0 topc 0 botc 1] -31]
    set second [list [magic::gencell_makecell $nfet w 0.42 l 4 nf 1 guard 0 topc 0 botc 1] -31]

    load servo_amp_block
    select top cell
    edit
    units internal
    snap internal

    # Coordinates are internal units of 5 nm. Offsets inside a device are read
    # from the generator's output for the sizes above, so a size change needs them checked.
    set right_edge 3844

    puts "servo_amp: placing the input pair"

    # Stack the pair as dummy A B B A dummy with fingers of w=1, A being M1 (inn, n3) and B M2 (inp, n1).
    # LVS merges each pair of parallel fingers into one w=2 device.
    set pair_x 2950
    set pair_roles {dummy A B B A dummy}
    set pair_rows {240 605 899 1227 1521 1886}
    set pair_kinds [list $pair_down $pair_down $pair_up $pair_down $pair_up $pair_up]
    set pair_pads [list [expr {$pair_x - 852}] [expr {$pair_x + 852}]]
    foreach y $pair_rows device $pair_kinds {
        wiring_device $device $pair_x $y
    }

    # Draw the well on bias with its tap under the source strip on the left
    wiring_paint nwell 1954 0 $right_edge 2126
    wiring_tap_strip n 1990 80 2024 2046
    wiring_paint metal1 1970 40 [lindex $pair_pads 0] 2090

    # Tie the dummies to bias
    set contact_lower [expr {[lindex $pair_rows 0] - 164}]
    set contact_upper [expr {[lindex $pair_rows end] + 164}]
    servo_amp_dummy $pair_x 100 $pair_pads $contact_lower 796 [lindex $pair_rows 0]
    servo_amp_dummy $pair_x 100 $pair_pads $contact_upper 796 [lindex $pair_rows end]

    # Run the drains to tracks over the gates, and join the A gates on vref
    set tracks [dict create vref 3150 n3 3350 n1 3550]
    foreach role $pair_roles y $pair_rows {
        if {$role eq "dummy"} continue
        set x [dict get $tracks [expr {$role eq "A" ? "n3" : "n1"}]]
        wiring_paint metal1 [expr {$x - 32}] [expr {$y - 32}] [lindex $pair_pads 1] [expr {$y + 32}]
        wiring_via via1 $x $y
    }
    set vref_x [dict get $tracks vref]
    set vref_low [expr {[lindex $pair_rows 1] - 164}]
    set vref_high [expr {[lindex $pair_rows 4] + 164}]
    wiring_via via1 $vref_x $vref_low
    wiring_via via1 $vref_x $vref_high
    wiring_paint metal2 [expr {$vref_x - 40}] [expr {$vref_low - 32}] [expr {$vref_x + 40}] [expr {$vref_high + 32}]
    set n3_x [dict get $tracks n3]
    wiring_paint metal2 [expr {$n3_x - 40}] [expr {[lindex $pair_rows 1] - 32}] \
        [expr {$n3_x + 40}] [expr {[lindex $pair_rows 4] + 32}]
    set n1_x [dict get $tracks n1]
    set n1_top 2126
    wiring_paint metal2 [expr {$n1_x - 40}] [expr {[lindex $pair_rows 2] - 32}] [expr {$n1_x + 40}] $n1_top
    wiring_via via2 $n1_x [expr {$n1_top - 40}]
    wiring_paint metal3 [expr {$n1_x - 40}] [expr {$n1_top - 160}] [expr {$n1_x + 40}] $n1_top

    # Take vref out to the right edge
    wiring_via via2 $vref_x $vref_low
    wiring_paint metal3 [expr {$vref_x - 33}] [expr {$vref_low - 40}] $right_edge [expr {$vref_low + 40}]

    # Take the B gates (inp) out to the left edge
    set inp_y [expr {[lindex $pair_rows 2] + 164}]
    set inp_x 2400
    wiring_lift $inp_x $inp_y
    wiring_paint metal3 0 [expr {$inp_y - 40}] [expr {$inp_x + 33}] [expr {$inp_y + 40}]

    # Lift the source strip for the bias pin
    set bias_x 2034
    set bias_y [lindex $pair_rows 0]
    wiring_lift $bias_x $bias_y
    wiring_paint metal3 [expr {$bias_x - 40}] [expr {$bias_y - 40}] [expr {$bias_x + 40}] [expr {$bias_y + 120}]

    puts "servo_amp: placing the load and M6"

    # Stack the load as dummy M3 M4 dummy, M3 and M4 sharing one gate contact, with M6 below
    set load_x 1000
    set load_rows {1078 1340 1618 1880}
    set load_kinds [list $load_down $load_up $load_down $load_up]
    set load_pads [list [expr {$load_x - 852}] [expr {$load_x + 852}]]
    foreach y $load_rows device $load_kinds {
        wiring_device $device $load_x $y
    }
    set second_x 600
    set second_y 790
    wiring_device $second $second_x $second_y

    # Tap the substrate under the vss strip on the left
    wiring_tap_strip p 40 660 74 2060
    wiring_paint metal1 20 600 [lindex $load_pads 0] 2160

    # Tie the dummies to vss
    servo_amp_dummy $load_x 84 $load_pads [expr {[lindex $load_rows 0] - 139}] 796 [lindex $load_rows 0]
    servo_amp_dummy $load_x 84 $load_pads [expr {[lindex $load_rows end] + 139}] 796 [lindex $load_rows end]

    # Tie M3's drain to the shared gate contact, and take n3 over to its track
    set m3_y [lindex $load_rows 1]
    set load_gate_y [expr {$m3_y + 139}]
    wiring_paint metal1 [expr {$load_x + 796}] [expr {$m3_y - 84}] [lindex $load_pads 1] [expr {$load_gate_y + 23}]
    set n3_lift 1600
    wiring_lift $n3_lift $load_gate_y
    wiring_via via2 $n3_x $load_gate_y
    wiring_paint metal3 [expr {$n3_lift - 33}] [expr {$load_gate_y - 40}] [expr {$n3_x + 33}] [expr {$load_gate_y + 40}]

    # Take M4's drain (n1) over to its track and down to M6's gate
    set m4_y [expr {[lindex $load_rows 2] + 22}]
    set m4_drain [expr {$load_x + 829}]
    set n1_drop 1910
    set second_gate_y [expr {$second_y - 97}]
    wiring_lift $m4_drain $m4_y
    wiring_via via2 $n1_x $m4_y
    wiring_paint metal3 [expr {$m4_drain - 33}] [expr {$m4_y - 40}] [expr {$n1_x + 33}] [expr {$m4_y + 40}]
    wiring_paint metal2 [expr {$m4_drain - 37}] [expr {$m4_y - 37}] [expr {$n1_drop + 30}] [expr {$m4_y + 37}]
    wiring_paint metal2 [expr {$n1_drop - 30}] [expr {$second_gate_y - 32}] [expr {$n1_drop + 30}] [expr {$m4_y + 37}]
    wiring_paint metal1 [expr {$second_x + 396}] [expr {$second_gate_y - 23}] [expr {$n1_drop + 22}] [expr {$second_gate_y + 23}]
    wiring_via via1 $n1_drop $second_gate_y

    # Take M6's drain out to the left edge
    set out_x [expr {$second_x + 429}]
    wiring_lift $out_x $second_y
    wiring_paint metal3 0 [expr {$second_y - 40}] [expr {$out_x + 33}] [expr {$second_y + 40}]

    # Lift the vss strip for its pin
    wiring_via via1 84 2130

    # Paint and return the pins
    set pins [dict create \
        vss [list metal2 44 2090 124 2170] \
        bias [list metal3 [expr {$bias_x - 40}] [expr {$bias_y - 40}] [expr {$bias_x + 40}] [expr {$bias_y + 120}]] \
        inp [list metal3 0 [expr {$inp_y - 40}] 80 [expr {$inp_y + 40}]] \
        inn [list metal3 [expr {$right_edge - 80}] [expr {$vref_low - 40}] $right_edge [expr {$vref_low + 40}]] \
        out [list metal3 0 [expr {$second_y - 40}] 80 [expr {$second_y + 40}]] \
        n1 [list metal3 [expr {$n1_x - 40}] [expr {$n1_top - 80}] [expr {$n1_x + 40}] $n1_top]]
    dict for {name pin} $pins {
        wiring_paint {*}$pin
    }
    dict set pins bbox [list 0 0 $right_edge 2170]

    select clear
    units {*}$saved_units
    snap $saved_snap
    puts "servo_amp: done"
    return $pins
}
