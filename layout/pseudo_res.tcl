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

# Two stages, each in its own well, with the middle node joined on metal2 above them.
# Returns the pins a, b and m in the block's coordinates.
proc draw_pseudo_res {} {
    pres_draw_stage

    load pres_block
    select top cell
    edit
    snap internal

    # stage 1 between a (near) and m (far), stage 2 between m (near) and b (far)
    set origin_x 430
    set origin_y 270
    set pitch 1150
    box values 0 0 0 0
    getcell pres_stage child 0 0 parent $origin_x $origin_y
    identify xstage1
    box values 0 0 0 0
    getcell pres_stage child 0 0 parent [expr {$origin_x + $pitch}] $origin_y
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
    select clear

    return [dict create \
        a [list metal2 $a_x 0 [expr {$a_x + 64}] 64] \
        b [list metal2 $b_x 0 [expr {$b_x + 64}] 64] \
        m [list metal2 [expr {$m_right + 36}] $top_y [expr {$m_right + 100}] [expr {$top_y + 64}]]]
}
