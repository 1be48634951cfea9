# Elkwood-AFE macro layout
#
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/afe_channel.tcl
# Coordinates are internal units of 5 nm.

set layout_procs_only 1
source layout/wiring.tcl
source layout/afe_core.tcl
source layout/afe_bias.tcl

if {[catch {
    set core [draw_afe_core]
    set bias [draw_afe_bias]

    # Floorplan: the core with its array on the west side, the bias block beside the
    # op-amp to the east, a 6 um gap between them for VDDA, ibias, VREF, EN and the
    # switch gates, and a channel along the south edge for VCM, OUT and EN. A substrate
    # ring runs around both.
    # Runs that reach an edge stop half their width short of it, so that the pins end on
    # the macro's outline and nothing lies outside it.
    set core_x 1200
    set core_y 1600
    set bias_x 61356
    set bias_y 1600
    set width 77256
    set height 35680
    set ring 100
    snap internal
    wiring_place afe_channel afe_core xcore $core_x $core_y
    wiring_place afe_channel afe_bias xbias $bias_x $bias_y
    load afe_channel
    select top cell
    edit
    snap internal

    foreach name {vdda vss in_p in_n vcm ibias out fb mid_p mid_n
            en settle_gate cancel_gate} {
        set core_pin($name) [wiring_pin $core $name $core_x $core_y]
    }
    foreach name {vdd vss vref iout vcm trim0 trim1 trim2 trim3 servo_out pass_gate
            en settle settle_gate cancel_gate} {
        set bias_pin($name) [wiring_pin $bias $name $bias_x $bias_y]
    }

    # Tie the substrate in a ring around both blocks and in a strip between them
    puts "layout: drawing the substrate ring"
    wiring_tap $ring $ring [expr {$width - $ring}] [expr {2 * $ring}]
    wiring_tap $ring [expr {$height - 2 * $ring}] [expr {$width - $ring}] [expr {$height - $ring}]
    wiring_tap $ring $ring [expr {2 * $ring}] [expr {$height - $ring}]
    wiring_tap [expr {$width - 2 * $ring}] $ring [expr {$width - $ring}] [expr {$height - $ring}]
    wiring_tap 60780 $ring 60880 [expr {$height - $ring}]

    # Join the core's ground and the bias block's ground strap to the ring
    lassign $core_pin(vss) layer x1 y1 x2 y2
    set core_vss_x [expr {($x1 + $x2) / 2}]
    wiring_paint metal3 $x1 600 $x2 $y2
    wiring_stack $core_vss_x 650 metal1 metal3
    wiring_run metal1 100 $core_vss_x 650 $core_vss_x 150
    set ring_x [expr {$width - 150}]
    lassign [wiring_centre $bias_pin(vss)] bias_vss_x
    foreach y {5000 12000} {
        wiring_run metal4 200 $bias_vss_x $y $ring_x $y
        wiring_stack $ring_x $y metal1 metal4
    }

    # Close the core's loop: fb to out at the core's edge
    lassign [wiring_centre $core_pin(fb)] fb_x fb_y
    lassign [wiring_centre $core_pin(out)] out_x out_y
    wiring_run metal2 80 $fb_x $fb_y $out_x $out_y
    wiring_stack $out_x $out_y metal2 metal4

    # Close the servo loop: its output to the pass devices' gate, beside the bias block
    set join_x 61240
    lassign [wiring_centre $bias_pin(servo_out)] servo_x servo_y
    lassign [wiring_centre $bias_pin(pass_gate)] gate_x gate_y
    wiring_run metal3 80 $join_x $servo_y $servo_x $servo_y
    wiring_run metal3 80 $join_x $gate_y $gate_x $gate_y
    wiring_run metal3 80 $join_x $servo_y $join_x $gate_y

    # Bias current from the bias block up the gap into the op-amp's mirror
    set ibias_x 60700
    lassign [wiring_centre $core_pin(ibias)] ibias_pin_x ibias_pin_y
    lassign [wiring_centre $bias_pin(iout)] iout_x iout_y
    wiring_run metal2 80 $ibias_pin_x $ibias_pin_y $ibias_x $ibias_pin_y
    wiring_stack $ibias_x $ibias_pin_y metal2 metal4
    wiring_run metal4 80 $ibias_x $ibias_pin_y $ibias_x $iout_y
    wiring_run metal4 80 $ibias_x $iout_y $iout_x $iout_y
    wiring_label ibias [list metal4 [expr {$ibias_x - 40}] 10000 [expr {$ibias_x + 40}] 10200]

    # VDDA from the op-amp up the gap to the north edge, clear of the bias block
    set vdda_x 60400
    lassign [wiring_centre $core_pin(vdda)] vdda_pin_x vdda_pin_y
    wiring_run metal2 200 $vdda_pin_x $vdda_pin_y $vdda_x $vdda_pin_y
    wiring_stack $vdda_x $vdda_pin_y metal2 metal4
    wiring_run metal4 200 $vdda_x $vdda_pin_y $vdda_x [expr {$height - 100}]

    # VREF from the bias block up the gap to the north edge on metal3
    set vref_x 60950
    lassign [wiring_centre $bias_pin(vref)] vref_pin_x vref_pin_y
    wiring_run metal4 80 $vref_pin_x $vref_pin_y $vref_x $vref_pin_y
    wiring_stack $vref_x $vref_pin_y metal3 metal4
    wiring_run metal3 80 $vref_x $vref_pin_y $vref_x [expr {$height - 40}]

    # VCM along the south channel on metal4, from the core's port to the east edge,
    # joined by the bias block's port on the way
    set vcm_y 700
    lassign [wiring_centre $core_pin(vcm)] core_vcm_x core_vcm_y
    lassign [wiring_centre $bias_pin(vcm)] bias_vcm_x bias_vcm_y
    wiring_run metal2 80 $core_vcm_x $core_vcm_y $core_vcm_x $vcm_y
    wiring_stack $core_vcm_x $vcm_y metal2 metal4
    wiring_run metal4 100 $core_vcm_x $vcm_y [expr {$width - 50}] $vcm_y
    wiring_run metal4 100 $bias_vcm_x $bias_vcm_y $bias_vcm_x $vcm_y

    # OUT down beside the op-amp on metal4, then east on metal3 above VCM
    set out_run_y 1100
    wiring_run metal4 80 $out_x $out_y $out_x $out_run_y
    wiring_stack $out_x $out_run_y metal3 metal4
    wiring_run metal3 120 $out_x $out_run_y [expr {$width - 60}] $out_run_y

    # Inputs to the west edge, IN_N below IN_P
    lassign $core_pin(in_p) layer x1 y1 x2 y2
    wiring_paint metal3 0 $y1 $x2 $y2
    set in_p_rect [list metal3 0 $y1 200 $y2]
    lassign $core_pin(in_n) layer x1 y1 x2 y2
    wiring_paint metal3 $x1 1000 $x2 $y2
    wiring_paint metal3 0 1000 $x2 1200
    set in_n_rect [list metal3 0 1000 200 1200]

    # VDDB and the trim code from the bias block to the east and south edges
    lassign $bias_pin(vdd) layer x1 y1 x2 y2
    wiring_paint metal3 $x1 $y1 $width $y2
    set vddb_rect [list metal3 [expr {$width - 200}] $y1 $width $y2]
    foreach name {trim0 trim1 trim2 trim3} {
        lassign $bias_pin($name) layer x1 y1 x2 y2
        wiring_paint metal2 $x1 0 $x2 $y2
        set trim_rect($name) [list metal2 $x1 0 $x2 100]
    }

    # Join the switch gates across the gap, rising on metal2 east of the substrate strip.
    # Both leave the bias block on metal3 below the servo join and VREF. The cancel_gate
    # riser sits east of the settle_gate one so that the two do not cross.
    set gate_x [dict create settle_gate 60980 cancel_gate 61120]
    foreach name {settle_gate cancel_gate} {
        set x [dict get $gate_x $name]
        lassign [wiring_centre $bias_pin($name)] from_x from_y
        lassign [wiring_centre $core_pin($name)] to_x to_y
        wiring_run metal3 80 $x $from_y $from_x $from_y
        wiring_stack $x $from_y metal2 metal3
        wiring_run metal2 80 $x $from_y $x $to_y
        wiring_run metal2 80 $x $to_y $to_x $to_y
    }

    # Take SETTLE straight down to the south edge, as the trim pins are
    lassign $bias_pin(settle) layer x1 y1 x2 y2
    wiring_paint metal2 $x1 0 $x2 $y2
    set settle_rect [list metal2 $x1 0 $x2 100]

    # Take EN down to the south edge, then west on metal1 under the trim and SETTLE pins
    # and up the gap, east of the switch gates, to the core's pin
    set en_run_y 1400
    set en_up_x 61260
    lassign $bias_pin(en) layer x1 y1 x2 y2
    set en_x [expr {($x1 + $x2) / 2}]
    wiring_paint metal2 $x1 0 $x2 $y2
    set en_rect [list metal2 $x1 0 $x2 100]
    wiring_stack $en_x $en_run_y metal1 metal2
    wiring_run metal1 80 $en_up_x $en_run_y $en_x $en_run_y
    wiring_stack $en_up_x $en_run_y metal1 metal2
    lassign [wiring_centre $core_pin(en)] core_en_x core_en_y
    wiring_run metal2 80 $en_up_x $en_run_y $en_up_x $core_en_y
    wiring_run metal2 80 $en_up_x $core_en_y $core_en_x $core_en_y

    # The pseudo-resistors' middle nodes up the gap beside the array to the north edge.
    # Each pin is small and has the element's own metal2 on its inner side, so the
    # contacts sit 0.75 um out from it, on the side away from the element.
    lassign [wiring_centre $core_pin(mid_n)] mid_n_x mid_n_y
    set mid_n_via_y [expr {$mid_n_y + 150}]
    wiring_paint metal2 [expr {$mid_n_x - 32}] $mid_n_y [expr {$mid_n_x + 32}] $mid_n_via_y
    wiring_stack $mid_n_x $mid_n_via_y metal2 metal4
    wiring_run metal4 80 $mid_n_x $mid_n_via_y $mid_n_x [expr {$height - 40}]
    lassign [wiring_centre $core_pin(mid_p)] mid_p_x mid_p_y
    set mid_p_via_y [expr {$mid_p_y - 150}]
    set mid_p_up_x [expr {$mid_p_x - 400}]
    wiring_paint metal2 [expr {$mid_p_x - 32}] $mid_p_via_y [expr {$mid_p_x + 32}] $mid_p_y
    wiring_stack $mid_p_x $mid_p_via_y metal2 metal4
    wiring_run metal4 80 $mid_p_x $mid_p_via_y $mid_p_up_x $mid_p_via_y
    wiring_run metal4 80 $mid_p_up_x $mid_p_via_y $mid_p_up_x [expr {$height - 40}]

    # Ground pin on the south edge, from the ring
    set vss_pin_x 3000
    wiring_stack $vss_pin_x 150 metal1 metal2
    wiring_paint metal2 [expr {$vss_pin_x - 100}] 0 [expr {$vss_pin_x + 100}] 190

    # Pins, in the schematic's order, each on metal at the macro's edge
    set top [expr {$height - 200}]
    wiring_label VDDA [list metal4 [expr {$vdda_x - 100}] $top [expr {$vdda_x + 100}] $height] port
    wiring_label VDDB $vddb_rect port
    wiring_label VSS [list metal2 [expr {$vss_pin_x - 100}] 0 [expr {$vss_pin_x + 100}] 100] port
    wiring_label VREF [list metal3 [expr {$vref_x - 40}] $top [expr {$vref_x + 40}] $height] port
    wiring_label IN_P $in_p_rect port
    wiring_label IN_N $in_n_rect port
    wiring_label OUT [list metal3 [expr {$width - 200}] [expr {$out_run_y - 60}] $width [expr {$out_run_y + 60}]] port
    wiring_label VCM [list metal4 [expr {$width - 200}] [expr {$vcm_y - 50}] $width [expr {$vcm_y + 50}]] port
    foreach name {trim0 trim1 trim2 trim3} {
        wiring_label [string toupper $name] $trim_rect($name) port
    }
    wiring_label SETTLE $settle_rect port
    wiring_label EN $en_rect port
    wiring_label MID_P [list metal4 [expr {$mid_p_up_x - 40}] $top [expr {$mid_p_up_x + 40}] $height] port
    wiring_label MID_N [list metal4 [expr {$mid_n_x - 40}] $top [expr {$mid_n_x + 40}] $height] port

    select clear
    puts "layout: writing build/layout/afe_channel.gds"
    gds write build/layout/afe_channel.gds
} message]} {
    puts stderr "layout: error: $message"
    exit 1
}
quit -noprompt
