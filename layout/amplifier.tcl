namespace eval amp {
    variable contact 0.17
    variable stripe_half 0.13
    variable level_pitch 0.40
}

proc amp::f {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc amp::rect {layer x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    magic::paint $layer
}

# mos row

proc amp::pitch {l} {
    return [expr {$l + 0.29}]
}

proc amp::row_width {l fingers} {
    return [expr {0.29 + $fingers * [pitch $l]}]
}

proc amp::gate_level_y {y0 w level} {
    variable level_pitch
    return [expr {$y0 + $w + 0.235 + $level * $level_pitch}]
}

# Draws one continuous diffusion with a gate between each pair of stripes.
# A finger whose gate net equals both of its stripe nets is a dummy and is
# tied to its rail on metal1. Gate contacts sit above the diffusion, one bar
# per gate net at the level given in levels.
proc amp::mos_row {x0 y0 device l w stripes gates levels} {
    set fingers [llength $gates]
    if {[llength $stripes] != $fingers + 1} {
        error "mos_row: [llength $stripes] stripes for $fingers gates"
    }
    set p [pitch $l]
    set width [row_width $l $fingers]
    if {[string index $device 0] eq "n"} {
        set diff ndiff
        set diffc ndiffc
    } else {
        set diff pdiff
        set diffc pdiffc
    }

    set stripe_x {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend stripe_x [expr {$x0 + 0.145 + $i * $p}]
    }
    set dummy {}
    set top_level 0
    for {set i 0} {$i < $fingers} {incr i} {
        set net [lindex $gates $i]
        set is_dummy [expr {$net eq [lindex $stripes $i] && $net eq [lindex $stripes $i+1]}]
        lappend dummy $is_dummy
        if {!$is_dummy} {
            set level [dict get $levels $net]
            if {$level > $top_level} {set top_level $level}
        }
    }
    set poly_top [expr {[gate_level_y $y0 $w $top_level] + 0.25}]

    rect $diff $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $w}]

    # source and drain stripes
    foreach sx $stripe_x {
        rect $diffc [expr {$sx - 0.085}] [expr {$y0 + 0.06}] [expr {$sx + 0.085}] [expr {$y0 + $w - 0.06}]
        rect li [expr {$sx - 0.085}] [expr {$y0 - 0.02}] [expr {$sx + 0.085}] [expr {$y0 + $w + 0.02}]
        rect viali [expr {$sx - 0.085}] [expr {$y0 + 0.06}] [expr {$sx + 0.085}] [expr {$y0 + $w - 0.06}]
        rect m1 [expr {$sx - 0.13}] $y0 [expr {$sx + 0.13}] [expr {$y0 + $w}]
    }

    # gates
    set bars [dict create]
    for {set i 0} {$i < $fingers} {incr i} {
        set gx1 [expr {[lindex $stripe_x $i] + 0.145}]
        set gx2 [expr {$gx1 + $l}]
        set net [lindex $gates $i]
        if {[lindex $dummy $i]} {
            set level 0
        } else {
            set level [dict get $levels $net]
        }
        set yc [gate_level_y $y0 $w $level]
        set ytop [expr {[lindex $dummy $i] ? $yc + 0.25 : $poly_top}]
        rect $device $gx1 $y0 $gx2 [expr {$y0 + $w}]
        rect poly $gx1 [expr {$y0 - 0.13}] $gx2 $y0
        rect poly $gx1 [expr {$y0 + $w}] $gx2 $ytop
        rect polycont [expr {$gx1 + 0.08}] $yc [expr {$gx2 - 0.08}] [expr {$yc + 0.17}]
        rect li $gx1 $yc $gx2 [expr {$yc + 0.17}]
        rect viali [expr {$gx1 + 0.08}] $yc [expr {$gx2 - 0.08}] [expr {$yc + 0.17}]
        if {[lindex $dummy $i]} {
            set left [expr {$i == 0 || [lindex $dummy $i-1]}]
            set right [expr {$i == $fingers - 1 || [lindex $dummy $i+1]}]
            if {!$left && !$right} {
                error "mos_row: dummy finger $i has no rail beside it"
            }
            set px1 $gx1
            set px2 $gx2
            foreach side {left right} index [list $i [expr {$i + 1}]] {
                if {[set $side]} {
                    set sx [lindex $stripe_x $index]
                    rect m1 [expr {$sx - 0.13}] [expr {$y0 + $w}] [expr {$sx + 0.13}] [expr {$yc + 0.2}]
                    if {$side eq "left"} {set px1 [expr {$sx - 0.13}]} else {set px2 [expr {$sx + 0.13}]}
                }
            }
            rect m1 $px1 [expr {$yc - 0.03}] $px2 [expr {$yc + 0.2}]
        } else {
            if {[dict exists $bars $net]} {
                dict set bars $net [list [lindex [dict get $bars $net] 0] $gx2 $yc]
            } else {
                dict set bars $net [list $gx1 $gx2 $yc]
            }
        }
    }
    dict for {net bar} $bars {
        lassign $bar bx1 bx2 yc
        rect m1 $bx1 [expr {$yc - 0.03}] $bx2 [expr {$yc + 0.2}]
        dict set bars $net [list $bx1 [expr {$yc - 0.03}] $bx2 [expr {$yc + 0.2}]]
    }

    return [dict create x0 $x0 y0 $y0 x1 [expr {$x0 + $width}] y1 [expr {$y0 + $w}] \
        top $poly_top bottom [expr {$y0 - 0.13}] stripes $stripes stripe_x $stripe_x bars $bars]
}

# metal2 bus across a row, with via1 on every stripe of its net
proc amp::bus {row net y1 y2 {x1 ""} {x2 ""}} {
    set xs {}
    foreach sx [dict get $row stripe_x] stripe [dict get $row stripes] {
        if {$stripe eq $net} {
            lappend xs $sx
            rect via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
        }
    }
    if {$x1 eq ""} {set x1 [expr {[lindex $xs 0] - 0.2}]}
    if {$x2 eq ""} {set x2 [expr {[lindex $xs end] + 0.2}]}
    rect m2 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# tap ring, outer edge on the given box
proc amp::ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set tap nsubdiff
        set tapc nsubdiffcont
    } else {
        set tap psubdiff
        set tapc psubdiffcont
    }
    set a [expr {$x1 + 0.17}]
    set b [expr {$y1 + 0.17}]
    set c [expr {$x2 - 0.17}]
    set d [expr {$y2 - 0.17}]
    foreach {bx1 by1 bx2 by2} [list $x1 $y1 $x2 $b  $x1 $d $x2 $y2  $x1 $y1 $a $y2  $c $y1 $x2 $y2] {
        rect $tap $bx1 $by1 $bx2 $by2
        rect li $bx1 $by1 $bx2 $by2
    }
    foreach {bx1 by1 bx2 by2} [list [expr {$a + 0.3}] $y1 [expr {$c - 0.3}] $b \
            [expr {$a + 0.3}] $d [expr {$c - 0.3}] $y2 \
            $x1 [expr {$b + 0.3}] $a [expr {$d - 0.3}] \
            $c [expr {$b + 0.3}] $x2 [expr {$d - 0.3}]] {
        rect $tapc $bx1 $by1 $bx2 $by2
        rect viali $bx1 $by1 $bx2 $by2
    }
    set e 0.03
    foreach {bx1 by1 bx2 by2} [list $x1 $y1 $x2 $b  $x1 $d $x2 $y2  $x1 $y1 $a $y2  $c $y1 $x2 $y2] {
        rect m1 [expr {$bx1 - $e}] [expr {$by1 - $e}] [expr {$bx2 + $e}] [expr {$by2 + $e}]
    }
}

# mim unit, capm lower-left corner at x y
proc amp::mim {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 7.2}] [expr {$y + 7.2}]
    rect mimcap $x $y [expr {$x + 7}] [expr {$y + 7}]
    rect mimcapcontact [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 6.8}] [expr {$y + 6.8}]
    rect m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + 6.805}] [expr {$y + 6.805}]
}

# vias with their metal enclosures

proc amp::via1 {x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect m2 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect via1 $x1 $y1 $x2 $y2
}

proc amp::via2 {x1 y1 x2 y2} {
    rect m2 [expr {$x1 - 0.045}] [expr {$y1 - 0.045}] [expr {$x2 + 0.045}] [expr {$y2 + 0.045}]
    rect m3 [expr {$x1 - 0.045}] [expr {$y1 - 0.045}] [expr {$x2 + 0.045}] [expr {$y2 + 0.045}]
    rect via2 $x1 $y1 $x2 $y2
}

proc amp::via3 {x1 y1 x2 y2} {
    rect m3 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect m4 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect via3 $x1 $y1 $x2 $y2
}
