namespace eval load {
    namespace path ::draw

    variable unit 7.0
    variable pitch 8.6

    # across a column, outward from the amplifier
    variable inner_bus {0.0 1.0}
    variable capm {1.3 8.3}
    variable outer_bus {8.6 9.6}
}

# one unit with its capm top edge at yt. The plate widens to 0.8 um under the bus of
# its own net, and the top plate reaches the other bus from a pad 0.2 um inside capm.
proc load::unit {yt top_outer} {
    variable unit
    variable capm
    variable inner_bus
    variable outer_bus
    lassign $capm c1 c2
    set yb [expr {$yt - $unit}]
    set cy [expr {$yb + $unit / 2.0}]

    if {$top_outer} {
        rect m3 [expr {$c1 - 0.8}] [expr {$yb - 0.2}] [expr {$c2 + 0.2}] [expr {$yt + 0.2}]
        rect via3 [expr {$c1 - 0.7}] [expr {$yb + 0.5}] [expr {$c1 - 0.36}] [expr {$yt - 0.5}]
        set pad [expr {$c2 - 0.7}]
        set reach [lindex $outer_bus 0]
    } else {
        rect m3 [expr {$c1 - 0.2}] [expr {$yb - 0.2}] [expr {$c2 + 0.8}] [expr {$yt + 0.2}]
        rect via3 [expr {$c2 + 0.36}] [expr {$yb + 0.5}] [expr {$c2 + 0.7}] [expr {$yt - 0.5}]
        set pad [expr {$c1 + 0.2}]
        set reach [lindex $inner_bus 1]
    }
    rect mimcap $c1 $yb $c2 $yt
    rect mimcc $pad [expr {$cy - 0.295}] [expr {$pad + 0.5}] [expr {$cy + 0.295}]
    rect m4 [expr {$pad - 0.005}] [expr {$cy - 0.3}] [expr {$pad + 0.505}] [expr {$cy + 0.3}]
    rect m4 $reach [expr {$cy - 0.3}] $pad [expr {$cy + 0.3}]
}

# a column of units, alternating their plates or all with the top plate on the outer bus
proc load::column {ytop outer_top inner_top {count 7} {alternate 1}} {
    variable unit
    variable pitch
    variable inner_bus
    variable outer_bus
    for {set k 0} {$k < $count} {incr k} {
        unit [expr {$ytop - $k * $pitch}] [expr {!$alternate || $k % 2 == 0}]
    }
    set bottom [expr {$ytop - ($count - 1) * $pitch - $unit}]
    lassign $outer_bus u1 u2
    rect m4 $u1 $bottom $u2 $outer_top
    lassign $inner_bus u1 u2
    rect m4 $u1 $bottom $u2 $inner_top
}

# a column each side of the centre line xc, inner bus edge at edge from it, top capm edge
# at ytop; each bus ends 0.4 um above its net's height in tops. Returns the bus centres.
proc draw_load {xc edge ytop tops} {
    set saved_snap [snap]
    snap internal
    units microns
    set buses [dict create]

    # the right column is the left one mirrored, with the outputs swapped
    foreach {side outer inner} {-1 OUTP OUTN 1 OUTN OUTP} {
        set draw::transform [list $side [expr {$xc + $side * $edge}] 1 0]
        load::column $ytop [expr {[dict get $tops $outer] + 0.4}] [expr {[dict get $tops $inner] + 0.4}]
        foreach net [list $outer $inner] range [list $load::outer_bus $load::inner_bus] {
            lassign $range u1 u2
            dict lappend buses $net [draw::grid [expr {$xc + $side * ($edge + ($u1 + $u2) / 2.0)}]]
        }
    }

    set draw::transform {1 0 1 0}
    snap $saved_snap
    units microns
    return $buses
}

# the 12-bit range's load, outside the first: columns of units with their bottom plates on
# the output (inner bus) and their top plates on the load's half (outer bus), LOADP on the
# OUTP side. edges lists the inner bus edge of each column from the centre line.
proc draw_range_load {xc edges ytop count tops} {
    set saved_snap [snap]
    snap internal
    units microns
    set buses [dict create]
    foreach {side outer inner} {-1 LOADP OUTP 1 LOADN OUTN} {
        foreach edge $edges {
            set draw::transform [list $side [expr {$xc + $side * $edge}] 1 0]
            load::column $ytop [expr {[dict get $tops $outer] + 0.4}] [expr {[dict get $tops $inner] + 0.4}] $count 0
            foreach net [list $outer $inner] range [list $load::outer_bus $load::inner_bus] {
                lassign $range u1 u2
                dict lappend buses $net [draw::grid [expr {$xc + $side * ($edge + ($u1 + $u2) / 2.0)}]]
            }
        }
    }
    set draw::transform {1 0 1 0}
    snap $saved_snap
    units microns
    return $buses
}
