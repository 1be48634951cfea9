# Elkwood-AFE bias block layout
#
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/afe_bias.tcl
# Coordinates are internal units of 5 nm.

source layout/wiring.tcl
foreach block {bias_gen trim_dac bias_res bias_mim mode_buf} {
    source layout/$block.tcl
}

# Draw the bias block into cell afe_bias and return its port rectangles
proc draw_afe_bias {} {
    puts "layout: drawing the bias blocks"
    set gen [draw_bias_gen]
    set dac [draw_trim_dac]
    set res [draw_bias_res]
    set mim [draw_bias_mim]
    set mode [draw_mode_buf]

    # Floorplan: DAC along the bottom, the bias generator above its left end, the MIM
    # block over the generator and the resistor array at the right. Supplies run up the
    # right edge, the analog nets in a channel between the DAC and the generator.
    # The mode block abuts the generator's right edge, sharing its vdd strip and ground pin.
    set dac_x 0
    set dac_y 0
    set gen_x 0
    set gen_y 6700
    set mim_x 0
    set mim_y 11500
    set mode_x [expr {$gen_x + [lindex [dict get $gen bbox] 2]}]
    set mode_y $gen_y
    set res_x 11600
    set res_y 10000
    set right 14900
    set width 80
    snap internal
    wiring_place afe_bias dac_block xdac $dac_x $dac_y
    wiring_place afe_bias bias_gen_block xgen $gen_x $gen_y
    wiring_place afe_bias mim_block xmim $mim_x $mim_y
    wiring_place afe_bias res_block xres $res_x $res_y
    wiring_place afe_bias mode_block xmode $mode_x $mode_y
    load afe_bias
    select top cell
    edit
    snap internal

    foreach name {vdd vss iin iout trim0 trim1 trim2 trim3} {
        set dac_pin($name) [wiring_pin $dac $name $dac_x $dac_y]
    }
    foreach name {vdd vss vref vr servo_out pass_gate idac icm n1 bias gate_side n1_side} {
        set gen_pin($name) [wiring_pin $gen $name $gen_x $gen_y]
    }
    foreach name {bias gate n1 en settle settle_gate cancel_gate} {
        set mode_pin($name) [wiring_pin $mode $name $mode_x $mode_y]
    }
    foreach name {vr icm vcm vss} {
        set res_pin($name) [wiring_pin $res $name $res_x $res_y]
    }
    foreach name {n1 vcm vss} {
        set mim_pin($name) [wiring_pin $mim $name $mim_x $mim_y]
    }

    # Channel tracks on metal3, idac lowest, each net dropping from the generator on metal2.
    # The track that turns up at the smaller x lies above, so no two cross.
    set track_y [dict create idac 6160 vr 6320 icm 6480]
    dict for {net y} $track_y {
        lassign [wiring_centre $gen_pin($net)] x pin_y
        wiring_run metal2 $width $x $gen_y $x $y
        wiring_stack $x $y metal2 metal3
    }

    # idac along the bottom track and down into the DAC's input
    lassign [wiring_centre $gen_pin(idac)] idac_x
    lassign [wiring_centre $dac_pin(iin)] iin_x iin_y
    wiring_run metal3 $width $idac_x [dict get $track_y idac] $iin_x [dict get $track_y idac]
    lassign $dac_pin(iin) layer x1 y1 x2 y2
    wiring_paint metal3 $x1 $y1 $x2 [dict get $track_y idac]

    # vr and icm along their tracks and up into the resistor array
    foreach net {vr icm} {
        lassign [wiring_centre $gen_pin($net)] from_x
        lassign [wiring_centre $res_pin($net)] to_x to_y
        set y [dict get $track_y $net]
        wiring_run metal3 $width $from_x $y $to_x $y
        wiring_run metal3 $width $to_x $y $to_x [expr {$res_y + 80}]
        wiring_stack $to_x [expr {$res_y + 80}] metal2 metal3
    }

    # vcm from the array's tap down to metal4, left into the MIM block and down to the port
    lassign [wiring_centre $res_pin(vcm)] vcm_x
    set vcm_y 9700
    set vcm_down_x 14150
    lassign [wiring_centre $mim_pin(vcm)] mim_vcm_x
    wiring_run metal2 $width $vcm_x $res_y $vcm_x $vcm_y
    wiring_stack $vcm_x $vcm_y metal2 metal4
    wiring_run metal4 100 $mim_vcm_x $vcm_y $vcm_down_x $vcm_y
    wiring_run metal4 200 $mim_vcm_x $vcm_y $mim_vcm_x [expr {$mim_y + 50}]
    wiring_run metal4 100 $vcm_down_x $vcm_y $vcm_down_x 50

    # n1 from the generator's top edge across on metal4 into the MIM block's pin
    lassign [wiring_centre $gen_pin(n1)] n1_x n1_y
    lassign [wiring_centre $mim_pin(n1)] mim_n1_x
    wiring_stack $n1_x $n1_y metal3 metal4
    wiring_run metal4 100 $n1_x $n1_y $n1_x 11430
    wiring_run metal4 100 $n1_x 11430 $mim_n1_x 11430
    wiring_run metal4 200 $mim_n1_x 11430 $mim_n1_x [expr {$mim_y + 50}]

    # vss: the generator's top strap to the MIM rail, and both to the strap at the right edge
    lassign $gen_pin(vss) layer x1 y1 x2 y2
    wiring_paint metal2 2100 $y1 2300 [expr {$mim_y + 100}]
    lassign [wiring_centre $mim_pin(vss)] mim_vss_x mim_vss_y
    set vss_x 14800
    wiring_stack $mim_vss_x $mim_vss_y metal2 metal4
    wiring_run metal4 100 $mim_vss_x $mim_vss_y $vss_x $mim_vss_y
    wiring_run metal4 200 $vss_x 320 $vss_x $mim_vss_y
    lassign $dac_pin(vss) layer x1 y1 x2 y2
    wiring_paint metal3 $x2 $y1 $right $y2
    wiring_stack $vss_x [expr {($y1 + $y2) / 2}] metal3 metal4
    lassign $res_pin(vss) layer x1 y1 x2 y2
    wiring_paint metal2 $x1 $y1 $right [expr {$y1 + 100}]
    wiring_stack $vss_x [expr {$y1 + 50}] metal2 metal4

    # vdd: the DAC's bottom strap to the right edge and up to the generator's strap
    lassign $dac_pin(vdd) layer x1 y1 x2 y2
    wiring_paint metal3 $x2 $y1 $right $y2
    set vdd_x 5450
    lassign [wiring_centre $gen_pin(vdd)] gen_vdd_x gen_vdd_y
    wiring_stack $vdd_x [expr {($y1 + $y2) / 2}] metal3 metal4
    wiring_run metal4 100 $vdd_x [expr {($y1 + $y2) / 2}] $vdd_x $gen_vdd_y
    wiring_stack $vdd_x $gen_vdd_y metal2 metal4

    # bias and n1 from the generator's right edge over the mode block on metal3, and the
    # mirror gate on metal4, each then down into its EN device
    foreach {net side} {bias bias n1 n1_side} {
        lassign [wiring_centre $gen_pin($side)] from_x y
        lassign $mode_pin($net) layer x1 y1 x2 y2
        wiring_paint metal3 $from_x [expr {$y - 40}] $x2 [expr {$y + 40}]
        wiring_paint metal3 $x1 $y1 $x2 [expr {$y + 40}]
    }
    lassign [wiring_centre $gen_pin(gate_side)] from_x gate_y
    lassign $mode_pin(gate) layer x1 y1 x2 y2
    set gate_x [expr {($x1 + $x2) / 2}]
    wiring_paint metal4 $from_x [expr {$gate_y - 40}] $gate_x [expr {$gate_y + 40}]
    wiring_stack $gate_x $gate_y metal3 metal4
    wiring_paint metal3 $x1 $y1 $x2 $gate_y

    # settle_gate and cancel_gate over the generator on metal4 to the west edge, facing the core
    set mode_out_x 250
    foreach net {settle_gate cancel_gate} {
        lassign [wiring_centre $mode_pin($net)] x y
        wiring_paint metal4 $mode_out_x [expr {$y - 40}] $x [expr {$y + 40}]
        wiring_stack $mode_out_x $y metal3 metal4
        wiring_paint metal3 0 [expr {$y - 40}] $mode_out_x [expr {$y + 40}]
        set mode_out_y($net) $y
    }

    # en and settle down through the DAC's free column on metal4 to the south edge,
    # beside the trim pins, dropping to metal2 above the supply straps
    set mode_in_y 540
    foreach net {en settle} {
        lassign [wiring_centre $mode_pin($net)] x
        wiring_paint metal4 [expr {$x - 40}] $mode_in_y [expr {$x + 40}] $mode_y
        wiring_stack $x $mode_in_y metal2 metal4
        wiring_paint metal2 [expr {$x - 40}] 0 [expr {$x + 40}] $mode_in_y
        set mode_in_x($net) $x
    }

    # iout up beside the resistor array on metal3, then left to the block's edge on metal4
    lassign [wiring_centre $dac_pin(iout)] iout_x
    lassign $dac_pin(iout) layer x1 y1 x2 y2
    set iout_y 8000
    wiring_paint metal3 $x1 $y1 $x2 $iout_y
    wiring_stack $iout_x $iout_y metal3 metal4
    wiring_run metal4 $width 0 $iout_y $iout_x $iout_y

    # vref from the generator's right edge back over it to the block's edge on metal4
    lassign [wiring_centre $gen_pin(vref)] vref_x vref_y
    wiring_stack [expr {$vref_x - 40}] $vref_y metal3 metal4
    wiring_run metal4 $width 0 $vref_y $vref_x $vref_y

    # Ports, in the schematic's order
    set half [expr {$width / 2}]
    set ports [dict create]
    lassign $dac_pin(vdd) layer x1 y1 x2 y2
    dict set ports vdd [wiring_label vdd [list metal3 [expr {$right - 200}] $y1 $right $y2] port]
    dict set ports vss [wiring_label vss [list metal4 [expr {$vss_x - 100}] 320 [expr {$vss_x + 100}] 520] port]
    dict set ports vref [wiring_label vref [list metal4 0 [expr {$vref_y - $half}] $width [expr {$vref_y + $half}]] port]
    dict set ports iout [wiring_label iout [list metal4 0 [expr {$iout_y - $half}] $width [expr {$iout_y + $half}]] port]
    dict set ports vcm [wiring_label vcm [list metal4 [expr {$vcm_down_x - 50}] 0 [expr {$vcm_down_x + 50}] 100] port]
    foreach name {trim0 trim1 trim2 trim3} {
        dict set ports $name [wiring_label $name $dac_pin($name) port]
    }
    dict set ports servo_out [wiring_label servo_out $gen_pin(servo_out) port]
    dict set ports pass_gate [wiring_label pass_gate $gen_pin(pass_gate) port]
    foreach net {en settle} {
        set x $mode_in_x($net)
        dict set ports $net [wiring_label $net [list metal2 [expr {$x - 40}] 0 [expr {$x + 40}] 80] port]
    }
    foreach net {settle_gate cancel_gate} {
        set y $mode_out_y($net)
        dict set ports $net [wiring_label $net [list metal3 0 [expr {$y - 40}] 80 [expr {$y + 40}]] port]
    }

    # Nets that benches seed or probe, by name only
    lassign [wiring_centre $gen_pin(vr)] vr_x
    wiring_label vr [list metal3 [expr {$vr_x + 200}] [expr {[dict get $track_y vr] - $half}] \
        [expr {$vr_x + 400}] [expr {[dict get $track_y vr] + $half}]]

    dict set ports bbox [list 0 0 $right [expr {$res_y + [lindex [dict get $res bbox] 3]}]]
    select clear
    return $ports
}

# Write the bias block's GDS when the script is run on its own. The macro's script sets
# layout_procs_only first, so that sourcing this file only defines the procs.
if {![info exists layout_procs_only]} {
    if {[catch {
        draw_afe_bias
        puts "layout: writing build/layout/afe_bias.gds"
        gds write build/layout/afe_bias.gds
    } message]} {
        puts stderr "layout: error: $message"
        exit 1
    }
    quit -noprompt
}
