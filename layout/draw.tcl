namespace eval draw {
    # X = ax x + bx, Y = ay y + by
    variable transform {1 0 1 0}

    # metals of each cut, lower first, and their default enclosures
    variable metals {
        mcon {{} m1}
        via1 {m1 m2}
        via2 {m2 m3}
        via3 {m3 m4}
        via4 {m4 m5}
    }
    variable enclosures {
        mcon {0.06 0.06}
        via1 {0.06 0.06}
        via2 {0.06 0.06}
        via3 {0.06 0.06}
        via4 {0.0 0.2}
    }
}

proc draw::grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    variable transform
    lassign $transform ax bx ay by
    set u1 [expr {$ax * $x1 + $bx}]
    set u2 [expr {$ax * $x2 + $bx}]
    set v1 [expr {$ay * $y1 + $by}]
    set v2 [expr {$ay * $y2 + $by}]
    if {$u1 > $u2} {lassign [list $u1 $u2] u2 u1}
    if {$v1 > $v2} {lassign [list $v1 $v2] v2 v1}
    box values [grid $u1]um [grid $v1]um [grid $u2]um [grid $v2]um
    magic::paint $layer
}

# runs body with a transform composed onto the current one
proc draw::within {ax bx ay by body} {
    variable transform
    set saved $transform
    lassign $transform cx dx cy dy
    set transform [list [expr {$cx * $ax}] [expr {$cx * $bx + $dx}] [expr {$cy * $ay}] [expr {$cy * $by + $dy}]]
    catch {uplevel 1 $body} result options
    set transform $saved
    return -options $options $result
}

# cut over the box, each metal grown by its enclosure; enclosure is one value or a lower and upper pair
proc draw::via {kind x1 y1 x2 y2 {enclosure {}}} {
    variable metals
    variable enclosures
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    if {$enclosure eq {}} {
        set enclosure [dict get $enclosures $kind]
    } elseif {[llength $enclosure] == 1} {
        set enclosure [list $enclosure $enclosure]
    }
    foreach layer [dict get $metals $kind] grow $enclosure {
        if {$layer ne {}} {
            rect $layer [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
        }
    }
    rect $kind $x1 $y1 $x2 $y2
}

# square cut of half-width half centred on (x, y)
proc draw::via_at {kind x y half {enclosure {}}} {
    via $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $enclosure
}
