# Pseudo-resistor block

# Paint one rectangle, internal units
proc pres_paint {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Drop a via1 centred on x y, with its metal1 and metal2 pads
proc pres_via1 {x y} {
    pres_paint metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    pres_paint metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    pres_paint via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# One stage: a two-finger pfet in its own well, between a far node and a near node.
# The outer diffusions, the left gate and the well tap are the far node. The shared
# middle diffusion and the right gate are the near node, so the near node carries
# only the minimum contacted diffusion (0.29 um x 0.42 um).
proc pres_draw_stage {} {
    set device [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 0.42 l 1 nf 2 topc 1 botc 1]
    load pres_stage
    select top cell
    edit
    snap internal
    box values 0 0 0 0
    getcell $device child 0 0 parent 0 0
    identify xdevice

    # far node: left gate to the left diffusion
    pres_paint metal1 -281 42 -200 200
    pres_via1 -245 168

    # far node: both outer diffusions to the well tap ring, on local interconnect
    pres_paint locali -389 -17 -241 17
    pres_paint locali 241 -17 389 17

    # near node: middle diffusion up to the right gate on metal2
    pres_paint metal1 -26 -35 26 35
    pres_via1 0 0
    pres_paint metal1 60 83 200 200
    pres_via1 130 168
    pres_paint metal2 -32 -32 32 200
    pres_paint metal2 -32 136 162 200
    select clear
}

# Place a switch 0.27 um below a stage's tap ring, its gate contacted below. The
# diffusions listed in ties (left, right) are joined to the ring on local interconnect,
# offset being their contacts' distance from the device's centre.
proc pres_place_switch {device instance x offset ties} {
    set y -415
    box values 0 0 0 0
    getcell $device child 0 0 parent $x $y
    identify $instance
    foreach side $ties {
        set column [expr {$side eq "left" ? $x - $offset : $x + $offset}]
        pres_paint locali [expr {$column - 17}] -279 [expr {$column + 17}] -220
    }
}

# Stage 1 with XS1 (a to m) and XS2 (all on m) below it, in the stage's well on m.
# XS1's a diffusion lies under the near node's drop, which lands on it with a via, so
# node a gains one minimum end diffusion. The stage's own a diffusion has no free side.
proc pres_draw_first_stage {settle cancel} {
    load pres_first_stage
    select top cell
    edit
    snap internal
    box values 0 0 0 0
    getcell pres_stage child 0 0 parent 0 0
    identify xstage

    pres_place_switch $settle xs1 64 64 right
    pres_place_switch $cancel xs2 294 54 {left right}
    pres_via1 0 -379
    select clear
}

# Stage 2 with XS3 (m to b) below it, in the stage's well on b. Its m diffusion
# lies under the middle diffusion, which the block drops onto it on metal2.
proc pres_draw_second_stage {settle} {
    load pres_second_stage
    select top cell
    edit
    snap internal
    box values 0 0 0 0
    getcell pres_stage child 0 0 parent 0 0
    identify xstage

    pres_place_switch $settle xs3 64 64 right
    pres_via1 0 -379
    select clear
}

# Two stages, each in its own well, with the middle node joined on metal2 above them.
# Returns the pins a, b, m, settle_gate and cancel_gate in the block's coordinates.
proc draw_pseudo_res {} {
    set settle [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
        w 1 l 0.35 nf 1 guard 0 topc 0 botc 1]
    set cancel [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 1 l 0.25 nf 1 guard 0 topc 0 botc 1]
    pres_draw_stage
    pres_draw_first_stage $settle $cancel
    pres_draw_second_stage $settle

    load pres_block
    select top cell
    edit
    snap internal

    # stage 1 between a (near) and m (far), stage 2 between m (near) and b (far)
    set origin_x 430
    set origin_y 800
    set pitch 1150
    box values 0 0 0 0
    getcell pres_first_stage child 0 0 parent $origin_x $origin_y
    identify xstage1
    box values 0 0 0 0
    getcell pres_second_stage child 0 0 parent [expr {$origin_x + $pitch}] $origin_y
    identify xstage2

    # middle node over the top of both wells
    set top_y [expr {$origin_y + 330}]
    set m_left [expr {$origin_x - 277}]
    set m_right [expr {$origin_x + $pitch + 32}]
    pres_paint metal2 $m_left [expr {$origin_y + 136}] [expr {$m_left + 64}] [expr {$top_y + 64}]
    pres_paint metal2 $m_left $top_y [expr {$m_right + 100}] [expr {$top_y + 64}]
    pres_paint metal2 [expr {$m_right - 64}] [expr {$origin_y + 136}] $m_right [expr {$top_y + 64}]

    # near end and far end leave at the bottom edge
    set a_x [expr {$origin_x - 32}]
    set b_x [expr {$origin_x + $pitch - 277}]
    pres_paint metal2 $a_x 0 [expr {$a_x + 64}] $origin_y
    pres_paint metal2 $b_x 0 [expr {$b_x + 64}] [expr {$origin_y + 200}]

    # Drop the middle node onto XS3
    set middle_x [expr {$origin_x + $pitch}]
    pres_paint metal2 [expr {$middle_x - 32}] [expr {$origin_y - 411}] [expr {$middle_x + 32}] $origin_y

    # Run the gate lines east under both wells on metal1, settle below cancel.
    # XS1's gate steps east before it drops, away from node a's drop beside it.
    set right_x [expr {$origin_x + $pitch + 425}]
    set gate_y [expr {$origin_y - 543}]
    set settle_y [expr {$origin_y - 725}]
    set cancel_y [expr {$origin_y - 630}]
    set xs1_x [expr {$origin_x + 64}]
    set xs2_x [expr {$origin_x + 294}]
    set xs3_x [expr {$origin_x + $pitch + 64}]
    pres_paint metal1 $xs1_x [expr {$gate_y - 23}] [expr {$xs1_x + 140}] [expr {$gate_y + 23}]
    pres_paint metal1 [expr {$xs1_x + 94}] [expr {$settle_y - 23}] [expr {$xs1_x + 140}] $gate_y
    pres_paint metal1 [expr {$xs1_x + 94}] [expr {$settle_y - 23}] $right_x [expr {$settle_y + 23}]
    pres_paint metal1 [expr {$xs2_x - 23}] [expr {$cancel_y - 23}] [expr {$xs2_x + 23}] $gate_y
    pres_paint metal1 [expr {$xs2_x - 23}] [expr {$cancel_y - 23}] $right_x [expr {$cancel_y + 23}]

    # Take XS3's gate over the cancel line on metal2
    pres_via1 $xs3_x $gate_y
    pres_via1 $xs3_x $settle_y
    pres_paint metal2 [expr {$xs3_x - 32}] $settle_y [expr {$xs3_x + 32}] $gate_y
    select clear

    return [dict create \
        a [list metal2 $a_x 0 [expr {$a_x + 64}] 64] \
        b [list metal2 $b_x 0 [expr {$b_x + 64}] 64] \
        m [list metal2 [expr {$m_right + 36}] $top_y [expr {$m_right + 100}] [expr {$top_y + 64}]] \
        settle_gate [list metal1 [expr {$right_x - 64}] [expr {$settle_y - 23}] $right_x [expr {$settle_y + 23}]] \
        cancel_gate [list metal1 [expr {$right_x - 64}] [expr {$cancel_y - 23}] $right_x [expr {$cancel_y + 23}]]]
}
