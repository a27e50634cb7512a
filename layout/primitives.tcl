# drawing primitives of the dac and the reference, in um on a 5 nm grid

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint_rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc horizontal {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    paint_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    paint_rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# cut between metal<level> and the metal above, with a pad on both metals
proc via {level x y {width 0.2} {height 0.2} {enclosure 0.05}} {
    set half_width [expr {$width / 2.0 + $enclosure}]
    set half_height [expr {$height / 2.0 + $enclosure}]
    foreach metal [list metal$level metal[expr {$level + 1}]] {
        paint_rect $metal [expr {$x - $half_width}] [expr {$y - $half_height}] \
            [expr {$x + $half_width}] [expr {$y + $half_height}]
    }
    paint_rect via$level [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# cuts from metal<from> up to metal<to>, with 0.4 um landings on the metals between
proc via_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            paint_rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        via $level $x $y
    }
}

proc terminal {instance pin} {
    goto $instance/$pin
    return [lrange [box values] 0 1]
}

proc place {cell instance x y} {
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $instance
}

# diffusion strip with its contacts and Metal1: hvpsd and hvpsc for a substrate tie, hvnsd and
# hvnsc inside a well for a well tap
proc diffusion_strip {implant contact x1 y x2} {
    paint_rect $implant $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    paint_rect $contact [expr {$x1 + 0.18}] [expr {$y - 0.12}] [expr {$x2 - 0.18}] [expr {$y + 0.12}]
    paint_rect metal1 [expr {$x1 + 0.13}] [expr {$y - 0.17}] [expr {$x2 - 0.13}] [expr {$y + 0.17}]
}
