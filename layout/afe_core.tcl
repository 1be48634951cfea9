# Elkwood-AFE core layout
#
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/afe_core.tcl
# Coordinates are internal units of 5 nm.

source [file join [file dirname [info script]] wiring.tcl]

# Drop a via2 centred on x y, with its metal2 and metal3 pads
proc core_via2 {x y} {
    wiring_paint metal2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    wiring_paint metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    wiring_paint via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# Join two metal2 pins across, then up or down, and return both centres
proc core_corner {width from to} {
    lassign [wiring_centre $from] from_x from_y
    lassign [wiring_centre $to] to_x to_y
    wiring_run metal2 $width $from_x $from_y $to_x $from_y
    wiring_run metal2 $width $to_x $from_y $to_x $to_y
    return [list $from_x $from_y $to_x $to_y]
}

# Take an input from its pseudo-resistor column to the pair: up to metal3, across,
# along the jog column to the pin's height, and into the metal2 pin
proc core_input_run {width column_x run_y jog_x pin_x pin_y} {
    core_via2 $column_x $run_y
    wiring_run metal3 $width $column_x $run_y $jog_x $run_y
    wiring_run metal3 $width $jog_x $run_y $jog_x $pin_y
    core_via2 $jog_x $pin_y
    wiring_run metal2 $width $jog_x $pin_y $pin_x $pin_y
}

# Place a block with its origin at x y, flipped top to bottom on request
proc core_place {cell instance x y {flip ""}} {
    load afe_core
    select top cell
    edit
    box values 0 0 0 0
    if {$flip eq "flip"} {
        getcell $cell v child 0 0 parent $x $y
    } else {
        getcell $cell child 0 0 parent $x $y
    }
    identify $instance
    select clear
}

# A block's pin rectangle in the top cell's coordinates
proc core_pin {pins name x y {flip ""}} {
    lassign [dict get $pins $name] layer x1 y1 x2 y2
    if {$flip eq "flip"} {
        return [list $layer [expr {$x + $x1}] [expr {$y - $y2}] [expr {$x + $x2}] [expr {$y - $y1}]]
    }
    return [list $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# Label a net on a copy of its metal; ports also become pins of the cell and are kept
proc core_label {name rect {kind net}} {
    lassign $rect layer x1 y1 x2 y2
    wiring_paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$kind eq "port"} {
        port make
        dict set ::core_ports $name $rect
    }
}

# Draw the core into cell afe_core and return its port rectangles
proc draw_afe_core {} {
    set ::core_ports [dict create]
    foreach block {opamp cap_array pseudo_res} {
        source layout/$block.tcl
    }
    puts "layout: drawing the blocks"
    set amp [draw_opamp]
    set caps [draw_cap_array]
    set res [draw_pseudo_res]

    load afe_core
    select top cell
    edit
    snap internal
    set width 80

    # Floorplan: array at the origin, pseudo-resistors in the gap, op-amp to the right.
    # The inverting element sits above the array's inn and fb pins, the other one
    # flipped below its inp and vcm pins, so each joins its pins without a crossing.
    set caps_x 0
    set caps_y 0
    set res_x 34420
    set res_n_y 17890
    set res_p_y 15790
    set amp_x 37600
    set amp_y 700
    core_place cap_block xcaps $caps_x $caps_y
    core_place pres_block xres_n $res_x $res_n_y
    core_place pres_block xres_p $res_x $res_p_y flip
    core_place opamp_block xamp $amp_x $amp_y
    load afe_core
    select top cell
    edit

    # Pins of the placed blocks
    foreach name {inp inn fb vcm in_p in_n vss} {
        set cap_pin($name) [core_pin $caps $name $caps_x $caps_y]
    }
    foreach name {a b m settle_gate cancel_gate} {
        set res_n_pin($name) [core_pin $res $name $res_x $res_n_y]
        set res_p_pin($name) [core_pin $res $name $res_x $res_p_y flip]
    }
    foreach name {inp inn out ibias en vdd vss tail o1 mir} {
        set amp_pin($name) [core_pin $amp $name $amp_x $amp_y]
    }

    # Array to the inverting element: inn up to a, fb up to b
    lassign [core_corner $width $cap_pin(inn) $res_n_pin(a)] inn_x inn_y a_x a_y
    lassign [core_corner $width $cap_pin(fb) $res_n_pin(b)] fb_x fb_y b_x b_y

    # Array to the other element: inp down to a, vcm down to b
    lassign [core_corner $width $cap_pin(inp) $res_p_pin(a)] inp_x inp_y pa_x pa_y
    lassign [core_corner $width $cap_pin(vcm) $res_p_pin(b)] vcm_x vcm_y pb_x pb_y

    # Inputs to the pair on metal3, each dropping to its metal2 pin at the op-amp's edge.
    # inn crosses fb and inp crosses vcm once each, at right angles.
    lassign [wiring_centre $amp_pin(inn)] amp_inn_x amp_inn_y
    lassign [wiring_centre $amp_pin(inp)] amp_inp_x amp_inp_y
    set inn_jog_x [expr {$amp_x - 600}]
    set inp_jog_x [expr {$amp_x - 300}]
    set inn_run_y [expr {$inn_y + 250}]
    set inp_run_y [expr {$inp_y - 250}]
    core_input_run $width $a_x $inn_run_y $inn_jog_x $amp_inn_x $amp_inn_y
    core_input_run $width $pa_x $inp_run_y $inp_jog_x $amp_inp_x $amp_inp_y

    # Substrate and dummy ground along the bottom edge, up the right edge to the op-amp
    lassign $cap_pin(vss) layer vss_x1 vss_y1 vss_x2 vss_y2
    lassign $amp_pin(vss) layer amp_vss_x1 amp_vss_y1 amp_vss_x2 amp_vss_y2
    set right_x [expr {$amp_vss_x2 + 300}]
    set ground_y 100
    wiring_run metal3 200 [expr {($vss_x1 + $vss_x2) / 2}] $ground_y $right_x $ground_y
    wiring_run metal3 200 $right_x $ground_y $right_x [expr {($amp_vss_y1 + $amp_vss_y2) / 2}]
    wiring_run metal2 $width $amp_vss_x1 [expr {($amp_vss_y1 + $amp_vss_y2) / 2}] \
        $right_x [expr {($amp_vss_y1 + $amp_vss_y2) / 2}]
    core_via2 $right_x [expr {($amp_vss_y1 + $amp_vss_y2) / 2}]

    # Feedback side down the gap and along the bottom, to leave beside out
    lassign [wiring_centre $amp_pin(out)] out_x out_y
    set fb_down_x 36860
    set port_y 550
    wiring_run metal2 $width $b_x $fb_y $fb_down_x $fb_y
    wiring_run metal2 $width $fb_down_x $fb_y $fb_down_x $port_y
    wiring_run metal2 $width $fb_down_x $port_y [expr {$out_x - 500}] $port_y

    # Common-mode level down the gap to its port
    set vcm_down_x 36600
    wiring_run metal2 $width $pb_x $vcm_y $vcm_down_x $vcm_y
    wiring_run metal2 $width $vcm_down_x $vcm_y $vcm_down_x $port_y

    # Output down to its port beside fb
    wiring_run metal3 $width $out_x $out_y $out_x $port_y

    # Route the switch gates. Each element's lines leave east on metal1, away from the
    # inputs' corridor, and rise to metal4 on two spines west of the op-amp, which cross inp
    # and inn once each. Below the pair the lines cross the bias row on metal4 and reach the
    # east edge on metal2 between the vdd and out buses, more than 8 um (Magic's coupling
    # halo) from the pair's gates.
    set edge_x [expr {$right_x + 100}]
    set spine_x [dict create settle_gate 37000 cancel_gate 37200]
    set channel_y [dict create settle_gate 11590 cancel_gate 11760]
    set drop_x [expr {$amp_x + 9400}]
    foreach name {settle_gate cancel_gate} {
        set x [dict get $spine_x $name]
        set y [dict get $channel_y $name]
        foreach pin [list $res_n_pin($name) $res_p_pin($name)] {
            lassign [wiring_centre $pin] pin_x pin_y
            wiring_run metal1 46 $pin_x $pin_y $x $pin_y
            wiring_stack $x $pin_y metal1 metal4
        }
        lassign [wiring_centre $res_n_pin($name)] pin_x top_y
        wiring_run metal4 $width $x $top_y $x $y
        wiring_run metal4 $width $x $y $drop_x $y
        wiring_stack $drop_x $y metal2 metal4
        wiring_run metal2 $width $drop_x $y [expr {$edge_x - $width / 2}] $y
    }

    # Run en from the op-amp's edge to the east edge
    lassign [wiring_centre $amp_pin(en)] en_x en_y
    wiring_run metal2 $width $en_x $en_y [expr {$edge_x - $width / 2}] $en_y

    # Ports, in the schematic's order
    set half [expr {$width / 2}]
    core_label vdda $amp_pin(vdd) port
    core_label vss $cap_pin(vss) port
    core_label in_p $cap_pin(in_p) port
    core_label in_n $cap_pin(in_n) port
    core_label vcm [list metal2 [expr {$vcm_down_x - $half}] [expr {$port_y - $half}] \
        [expr {$vcm_down_x + $half}] [expr {$port_y + $half}]] port
    core_label ibias $amp_pin(ibias) port
    core_label out [list metal3 [expr {$out_x - $half}] [expr {$port_y - $half}] \
        [expr {$out_x + $half}] [expr {$port_y + $half}]] port
    core_label fb [list metal2 [expr {$out_x - 500 - $half}] [expr {$port_y - $half}] \
        [expr {$out_x - 500 + $half}] [expr {$port_y + $half}]] port
    core_label mid_p $res_p_pin(m) port
    core_label mid_n $res_n_pin(m) port
    foreach name {en settle_gate cancel_gate} y [list $en_y [dict get $channel_y settle_gate] [dict get $channel_y cancel_gate]] {
        core_label $name [list metal2 [expr {$edge_x - 200}] [expr {$y - $half}] $edge_x [expr {$y + $half}]] port
    }

    # Nets that benches seed or probe, by name only
    core_label inp $amp_pin(inp)
    core_label inn $amp_pin(inn)
    core_label tail $amp_pin(tail)
    core_label o1 $amp_pin(o1)
    core_label mir $amp_pin(mir)

    select clear
    return $::core_ports
}

# Write the core's GDS when the script is run on its own. The macro's script sets
# layout_procs_only first, so that sourcing this file only defines the procs.
if {![info exists layout_procs_only]} {
    if {[catch {
        draw_afe_core
        puts "layout: writing build/layout/afe_core.gds"
        gds write build/layout/afe_core.gds
    } message]} {
        puts stderr "layout: error: $message"
        exit 1
    }
    quit -noprompt
}
