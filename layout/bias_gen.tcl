# Bias generator block

source [file join [file dirname [info script]] wiring.tcl]
source [file join [file dirname [info script]] bias_core.tcl]
source [file join [file dirname [info script]] servo_amp.tcl]

# Drop a via2 centred on x y, with its metal2 and metal3 pads
proc bias_gen_via2 {x y} {
    wiring_paint metal2 [expr {$x - 37}] [expr {$y - 37}] [expr {$x + 37}] [expr {$y + 37}]
    wiring_paint metal3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    wiring_paint via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

proc draw_bias_gen {} {
    set saved_units [units]
    set saved_snap [snap]
    set core [draw_bias_core]
    set servo [draw_servo_amp]

    load bias_gen_block
    select top cell
    edit
    units internal
    snap internal
    puts "bias_gen: placing the core and the servo"

    # Place the servo above the start-up stacks, right of the mirror column.
    # Its well is on bias, so it keeps 1.27 um from the vdd well below.
    set servo_x 1250
    set servo_y 2220
    set right_edge 5900
    set top_edge 4660
    box values 0 0 0 0
    getcell bias_core_block child 0 0 parent 0 0
    identify xcore
    box values 0 0 0 0
    getcell servo_amp_block child 0 0 parent $servo_x $servo_y
    identify xservo
    select clear
    foreach name {vss bias inp inn out n1} {
        set servo_pin($name) [wiring_pin $servo $name $servo_x $servo_y]
    }

    # Join vr from its mirror track to the servo's inp
    lassign $servo_pin(inp) layer x1 y1 x2 y2
    set vr_y [expr {($y1 + $y2) / 2}]
    lassign [dict get $core vr_riser] layer riser_x1
    set vr_x [expr {$riser_x1 + 40}]
    bias_gen_via2 $vr_x $vr_y
    wiring_paint metal3 [expr {$vr_x - 33}] $y1 $x2 $y2

    # Join bias from its riser to the servo's source strip, and on to the right edge
    lassign $servo_pin(bias) layer x1 y1 x2 y2
    set bias_y [expr {$y1 + 40}]
    lassign [dict get $core bias_riser] layer riser_x1
    set bias_x [expr {$riser_x1 + 40}]
    bias_gen_via2 $bias_x $bias_y
    wiring_paint metal3 [expr {$bias_x - 33}] [expr {$bias_y - 40}] $right_edge [expr {$bias_y + 40}]
    set bias [list metal3 [expr {$right_edge - 80}] [expr {$bias_y - 40}] $right_edge [expr {$bias_y + 40}]]

    # Take the mirror gate over the block on metal4 to the right edge
    lassign [dict get $core gate] layer x1 y1 x2 y2
    set gate_y [expr {($y1 + $y2) / 2}]
    set gate_x 200
    wiring_stack $gate_x $gate_y metal3 metal4
    wiring_paint metal4 $gate_x [expr {$gate_y - 40}] $right_edge [expr {$gate_y + 40}]
    set gate_side [list metal4 [expr {$right_edge - 80}] [expr {$gate_y - 40}] $right_edge [expr {$gate_y + 40}]]

    # Take servo_out to the left edge beside pass_gate
    lassign $servo_pin(out) layer x1 y1 x2 y2
    wiring_paint metal3 0 $y1 $x2 $y2
    set servo_out [list metal3 0 $y1 80 $y2]

    # Take vref to the right edge and n1 to the top edge
    lassign $servo_pin(inn) layer x1 y1 x2 y2
    wiring_paint metal3 $x1 $y1 $right_edge $y2
    set vref [list metal3 [expr {$right_edge - 80}] $y1 $right_edge $y2]
    lassign $servo_pin(n1) layer x1 y1 x2 y2
    wiring_paint metal3 $x1 $y1 $x2 $top_edge
    set n1 [list metal3 $x1 [expr {$top_edge - 80}] $x2 $top_edge]

    # Take n1 to the right edge too, for its EN pull-down
    wiring_paint metal3 $x1 $y1 $right_edge $y2
    set n1_side [list metal3 [expr {$right_edge - 80}] $y1 $right_edge $y2]

    # Run the vss strap along the top, and feed the servo and the start-up devices from it
    set strap_low [expr {$top_edge - 160}]
    wiring_paint metal2 0 $strap_low $right_edge $top_edge
    lassign $servo_pin(vss) layer x1 y1 x2 y2
    wiring_paint metal2 $x1 $y1 $x2 $strap_low
    lassign [dict get $core vss] layer x1 y1 x2 y2
    wiring_paint metal2 $x1 $y1 $x2 $strap_low

    # Paint and return the pins
    set pins [dict create \
        vdd [dict get $core vdd] \
        vss [list metal2 0 $strap_low $right_edge $top_edge] \
        vref $vref \
        vr [dict get $core vr] \
        servo_out $servo_out \
        pass_gate [dict get $core gate] \
        idac [dict get $core idac] \
        icm [dict get $core icm] \
        n1 $n1 \
        vss_side [dict get $core vss] \
        s3 [dict get $core s3] \
        bias $bias \
        gate_side $gate_side \
        n1_side $n1_side]
    dict for {name pin} $pins {
        wiring_paint {*}$pin
    }
    dict set pins bbox [list 0 0 $right_edge $top_edge]

    units {*}$saved_units
    snap $saved_snap
    puts "bias_gen: done"
    return $pins
}
