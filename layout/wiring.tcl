# Wiring procs shared by the core, the bias block and the macro

# Paint one rectangle, internal units
proc wiring_paint {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Paint a wire of the given width along a horizontal or vertical run
proc wiring_run {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2}]
    wiring_paint $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Paint a contact with the metal it needs below and above.
# The surround is grown on every side, which also meets the kit's one-direction rules.
proc wiring_contact {type x1 y1 x2 y2} {
    set surround [dict get {
        mcon {metal1 12}
        via1 {metal1 6 metal2 6}
        via2 {metal2 9 metal3 5}
    } $type]
    foreach {layer grow} $surround {
        wiring_paint $layer [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
            [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    wiring_paint $type $x1 $y1 $x2 $y2
}

# Paint a minimum contact centred on x y
proc wiring_via {type x y} {
    set half [dict get {mcon 17 via1 26 via2 28} $type]
    wiring_contact $type [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Lift a metal1 point to metal3 with minimum contacts
proc wiring_lift {x y} {
    wiring_via via1 $x $y
    wiring_via via2 $x $y
}

# Drop contacts centred on x y from one metal to another, with a pad on every layer between.
# Pads above metal1 are 0.5 um square, to meet the 0.24 um2 minimum area of metal3 and metal4.
proc wiring_stack {x y from to} {
    set layers {metal1 metal2 metal3 metal4}
    set cuts {via1 26 via2 28 via3 32}
    set low [lsearch $layers $from]
    set high [lsearch $layers $to]
    if {$low < 0 || $high < 0 || $low >= $high} {
        error "wiring_stack: no stack from $from to $to"
    }
    for {set level $low} {$level <= $high} {incr level} {
        set pad [expr {$level == 0 ? 40 : 50}]
        wiring_paint [lindex $layers $level] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    for {set level $low} {$level < $high} {incr level} {
        set cut [lindex $cuts [expr {2 * $level}]]
        set half [lindex $cuts [expr {2 * $level + 1}]]
        wiring_paint $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Place a cell with its origin at x y in the edit cell, under an instance name
proc wiring_place {parent cell instance x y} {
    load $parent
    select top cell
    edit
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $instance
    select clear
}

# A block's pin rectangle moved by x y
proc wiring_pin {pins name x y} {
    lassign [dict get $pins $name] layer x1 y1 x2 y2
    return [list $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# Centre of a pin rectangle
proc wiring_centre {rect} {
    lassign $rect layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Label a net on a copy of its metal; a port also becomes a pin of the cell
proc wiring_label {name rect {kind net}} {
    lassign $rect layer x1 y1 x2 y2
    wiring_paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$kind eq "port"} {
        port make
    }
    return $rect
}

# Paint a substrate tap strip of diffusion, local interconnect and metal1 over a rectangle
# at least 0.5 um across, its contacts inset by 0.165 um
proc wiring_tap {x1 y1 x2 y2} {
    wiring_paint psubdiff $x1 $y1 $x2 $y2
    wiring_paint locali $x1 $y1 $x2 $y2
    wiring_paint psubdiffcont [expr {$x1 + 33}] [expr {$y1 + 33}] [expr {$x2 - 33}] [expr {$y2 - 33}]
    wiring_paint mcon [expr {$x1 + 33}] [expr {$y1 + 33}] [expr {$x2 - 33}] [expr {$y2 - 33}]
    wiring_paint metal1 [expr {$x1 + 15}] [expr {$y1 + 15}] [expr {$x2 - 15}] [expr {$y2 - 15}]
}

# Place a device cell by the centre of its channel; the shift is its origin's offset
proc wiring_device {device x y} {
    lassign $device cell shift
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x [expr {$y + $shift}]
}

# Paint a tap strip up to metal1, its contact 0.15 um short of each end along its length
proc wiring_tap_strip {kind x1 y1 x2 y2} {
    lassign [dict get {n {nsd nsc} p {psd psc}} $kind] diffusion contact
    if {$x2 - $x1 > $y2 - $y1} {
        set inner [list [expr {$x1 + 30}] $y1 [expr {$x2 - 30}] $y2]
    } else {
        set inner [list $x1 [expr {$y1 + 30}] $x2 [expr {$y2 - 30}]]
    }
    wiring_paint $diffusion $x1 $y1 $x2 $y2
    wiring_paint locali $x1 $y1 $x2 $y2
    wiring_paint $contact {*}$inner
    wiring_contact mcon {*}$inner
}
