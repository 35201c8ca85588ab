namespace eval amp {
    namespace path ::draw
    variable level_pitch 0.50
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
    if {$level < 0} {
        return [expr {$y0 - 0.405 + ($level + 1) * $level_pitch}]
    }
    return [expr {$y0 + $w + 0.235 + $level * $level_pitch}]
}

# One diffusion with a gate between each pair of stripes. A finger whose gate
# and both stripes are on one net is a dummy and is tied to that rail. Gate
# bars sit above the diffusion for levels 0, 1, ... and below it for -1, -2.
# Stripes stay on li and get metal1 only where a bus lands, because full
# metal1 stripes added about 30 fF to each output.
proc amp::mos_row {x0 y0 device l w stripes gates levels {strap 0}} {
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
    set strapped [lrepeat [expr {$fingers + 1}] $strap]
    set dummy {}
    set top_level 0
    set bottom_level 0
    for {set i 0} {$i < $fingers} {incr i} {
        set net [lindex $gates $i]
        set is_dummy [expr {$net eq [lindex $stripes $i] && $net eq [lindex $stripes $i+1]}]
        lappend dummy $is_dummy
        if {$is_dummy} {
            lset strapped $i 1
            lset strapped [expr {$i + 1}] 1
        } else {
            set level [dict get $levels $net]
            if {$level > $top_level} {set top_level $level}
            if {$level < $bottom_level} {set bottom_level $level}
        }
    }
    set poly_top [expr {[gate_level_y $y0 $w $top_level] + 0.25}]
    set poly_bottom [expr {$bottom_level < 0 ? [gate_level_y $y0 $w $bottom_level] - 0.08 : $y0 - 0.13}]

    rect $diff $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $w}]

    # source and drain stripes
    foreach sx $stripe_x full $strapped {
        rect $diffc [expr {$sx - 0.085}] [expr {$y0 + 0.06}] [expr {$sx + 0.085}] [expr {$y0 + $w - 0.06}]
        rect li [expr {$sx - 0.085}] [expr {$y0 - 0.02}] [expr {$sx + 0.085}] [expr {$y0 + $w + 0.02}]
        if {$full} {
            rect viali [expr {$sx - 0.085}] [expr {$y0 + 0.06}] [expr {$sx + 0.085}] [expr {$y0 + $w - 0.06}]
            rect m1 [expr {$sx - 0.13}] $y0 [expr {$sx + 0.13}] [expr {$y0 + $w}]
        }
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
        rect $device $gx1 $y0 $gx2 [expr {$y0 + $w}]
        if {[lindex $dummy $i]} {
            rect poly $gx1 [expr {$y0 - 0.13}] $gx2 $y0
            rect poly $gx1 [expr {$y0 + $w}] $gx2 [expr {$yc + 0.25}]
        } else {
            rect poly $gx1 [expr {$level < 0 ? $poly_bottom : $y0 - 0.13}] $gx2 $y0
            rect poly $gx1 [expr {$y0 + $w}] $gx2 [expr {$level < 0 ? $y0 + $w + 0.13 : $poly_top}]
        }
        if {$l < 0.33} {
            # short gates get a widened poly pad around a single contact
            set gcx [expr {($gx1 + $gx2) / 2.0}]
            set cx1 [expr {$gcx - 0.085}]
            set cx2 [expr {$gcx + 0.085}]
            rect poly [expr {$gcx - 0.165}] [expr {$yc - 0.08}] [expr {$gcx + 0.165}] [expr {$yc + 0.25}]
            rect li [expr {$gcx - 0.165}] $yc [expr {$gcx + 0.165}] [expr {$yc + 0.17}]
            set gx1 [expr {$gcx - 0.145}]
            set gx2 [expr {$gcx + 0.145}]
        } else {
            set cx1 [expr {$gx1 + 0.08}]
            set cx2 [expr {$gx2 - 0.08}]
            rect li $gx1 $yc $gx2 [expr {$yc + 0.17}]
        }
        rect polycont $cx1 $yc $cx2 [expr {$yc + 0.17}]
        rect viali $cx1 $yc $cx2 [expr {$yc + 0.17}]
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
        top $poly_top bottom $poly_bottom stripes $stripes stripe_x $stripe_x strapped $strapped bars $bars]
}

# metal2 bus across a row, landing on every stripe of its net
proc amp::bus {row net y1 y2 {x1 ""} {x2 ""}} {
    set xs {}
    foreach sx [dict get $row stripe_x] stripe [dict get $row stripes] full [dict get $row strapped] {
        if {$stripe eq $net} {
            lappend xs $sx
            if {!$full} {
                rect viali [expr {$sx - 0.085}] [expr {$y1 + 0.03}] [expr {$sx + 0.085}] [expr {$y2 - 0.03}]
                rect m1 [expr {$sx - 0.13}] [expr {$y1 - 0.03}] [expr {$sx + 0.13}] [expr {$y2 + 0.03}]
            }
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

# square mim, capm lower-left corner at x y
proc amp::mim {x y {size 7}} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $size + 0.2}] [expr {$y + $size + 0.2}]
    rect mimcap $x $y [expr {$x + $size}] [expr {$y + $size}]
    rect mimcapcontact [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $size - 0.2}] [expr {$y + $size - 0.2}]
    rect m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $size - 0.195}] [expr {$y + $size - 0.195}]
}

# vias with their metal enclosures

proc amp::via1 {x1 y1 x2 y2} {
    via via1 $x1 $y1 $x2 $y2 0.03
}

proc amp::via2 {x1 y1 x2 y2} {
    via via2 $x1 $y1 $x2 $y2 0.045
}

proc amp::via3 {x1 y1 x2 y2} {
    via via3 $x1 $y1 $x2 $y2 0.06
}

# bare via1 where a metal1 strap crosses a metal2 line
proc amp::cut {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc amp::abba {index} {
    return [expr {(($index + 1) / 2) % 2}]
}

proc amp::ring_taps {x1 x2 y1 y2} {
    foreach x [list $x1 $x2] {
        via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

proc amp::riser {x y1 y2} {
    rect m3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

proc amp::drop {x y1 y2} {
    via2 [expr {$x - 0.25}] [expr {$y1 + 0.1}] [expr {$x + 0.25}] [expr {$y2 - 0.1}]
}

# input pair, own n-well on the tail node

proc amp::pair_block {xc} {
    set stripes {tail tail}
    for {set k 2} {$k <= 48} {incr k} {
        if {$k % 2} {
            lappend stripes tail
        } else {
            lappend stripes [expr {[abba [expr {($k - 2) / 2}]] ? "foldp" : "foldn"}]
        }
    }
    lappend stripes tail tail
    set gates {tail}
    for {set i 1} {$i <= 48} {incr i} {
        set drain [lindex $stripes [expr {$i % 2 ? $i + 1 : $i}]]
        lappend gates [expr {$drain eq "foldp" ? "XP" : "XN"}]
    }
    lappend gates tail

    set x0 [expr {$xc - [row_width 0.5 50] / 2.0}]
    set row [mos_row $x0 -13.1 pmoslvt 0.5 10 $stripes $gates {XP 0 XN -1}]
    set x1 [dict get $row x1]

    rect nwell [expr {$x0 - 1.03}] -14.25 [expr {$x1 + 1.03}] -2.05
    ring n [expr {$x0 - 0.85}] -14.07 [expr {$x1 + 0.85}] -2.23
    bus $row tail -7.85 -6.6 [expr {$x0 - 0.95}] [expr {$x1 + 0.95}]
    ring_taps [expr {$x0 - 0.765}] [expr {$x1 + 0.765}] -7.85 -6.6
    bus $row foldn -6.2 -4.95
    bus $row foldp -4.55 -3.3
    return $row
}

# tail and top sources on VBP, cascodes on VBPC, one n-well on VDD

proc amp::pmos_block {xc width} {
    set left_stripes {VDD VDD}
    set left_gates {VDD}
    for {set k 2} {$k <= 27} {incr k} {
        lappend left_stripes [expr {$k % 2 ? "VDD" : "tail"}]
        lappend left_gates VBP
    }
    set top_stripes {}
    for {set k 0} {$k <= 30} {incr k} {
        if {$k % 2} {
            lappend top_stripes VDD
        } else {
            lappend top_stripes [expr {($k / 2) % 2 ? "topn" : "topp"}]
        }
    }
    set top_gates [lrepeat 30 VBP]
    set right_stripes {}
    for {set k 0} {$k <= 27} {incr k} {
        lappend right_stripes [expr {$k % 2 ? "VDD" : "tail"}]
    }
    lappend right_stripes VDD
    set right_gates [concat [lrepeat 27 VBP] VDD]

    # the top sources (15 fingers each) end on a drain at both island ends
    set top_x0 [expr {$xc - [row_width 0.5 30] / 2.0}]
    set left_x0 [expr {$top_x0 - 1.0 - [row_width 0.5 27]}]
    set right_x0 [expr {$xc + [row_width 0.5 30] / 2.0 + 1.0}]
    set rows [dict create]
    dict set rows left [mos_row $left_x0 -21.8 pmos 0.5 10 $left_stripes $left_gates {VBP 0}]
    dict set rows top [mos_row $top_x0 -21.8 pmos 0.5 10 $top_stripes $top_gates {VBP 0}]
    dict set rows right [mos_row $right_x0 -21.8 pmos 0.5 10 $right_stripes $right_gates {VBP 0}]
    foreach {a b} {left top top right} {
        lassign [dict get [dict get $rows $a] bars VBP] ax1 ay1 ax2 ay2
        lassign [dict get [dict get $rows $b] bars VBP] bx1 by1 bx2 by2
        rect m1 $ax2 $ay1 $bx1 $ay2
    }

    set cascode_x0 [expr {$xc - 0.5 - [row_width 0.5 50]}]
    set stripes_p {}
    set stripes_n {}
    for {set k 0} {$k <= 50} {incr k} {
        lappend stripes_p [expr {$k % 2 ? "OUTP" : "topp"}]
        lappend stripes_n [expr {$k % 2 ? "OUTN" : "topn"}]
    }
    dict set rows cascp [mos_row $cascode_x0 -27.75 pmos 0.5 5 $stripes_p [lrepeat 50 VBPC] {VBPC 0}]
    dict set rows cascn [mos_row [expr {$xc + 0.5}] -27.75 pmos 0.5 5 $stripes_n [lrepeat 50 VBPC] {VBPC 0}]
    lassign [dict get [dict get $rows cascp] bars VBPC] ax1 ay1 ax2 ay2
    lassign [dict get [dict get $rows cascn] bars VBPC] bx1 by1 bx2 by2
    rect m1 $ax2 $ay1 $bx1 $ay2

    set ring_x0 [expr {$cascode_x0 - 0.85}]
    set ring_x1 [expr {2 * $xc - $ring_x0}]
    rect nwell [expr {$ring_x0 - 0.18}] -28.55 [expr {$ring_x1 + 0.18}] -10.7
    ring n $ring_x0 -28.37 $ring_x1 -10.88

    # buses
    bus [dict get $rows left] VDD -21.4 -19.2 [expr {$ring_x0 - 0.1}] [expr {$width - 9.3}]
    bus [dict get $rows top] VDD -21.4 -19.2
    bus [dict get $rows right] VDD -21.4 -19.2
    ring_taps [expr {$ring_x0 + 0.085}] [expr {$ring_x1 - 0.085}] -21.4 -19.2
    bus [dict get $rows left] tail -17.9 -15.7
    bus [dict get $rows right] tail -17.9 -15.7
    bus [dict get $rows top] topp -17.9 -15.7
    bus [dict get $rows top] topn -14.4 -12.2
    bus [dict get $rows cascp] topp -24.95 -23.05
    bus [dict get $rows cascn] topn -24.95 -23.05
    bus [dict get $rows cascp] OUTP -27.45 -25.55
    bus [dict get $rows cascn] OUTN -27.45 -25.55
    return $rows
}

# nmos cascodes on VBNC and folding sinks on VCMFB, one p-tap ring on VSS

proc amp::nmos_block {xc} {
    set stripes_p {}
    set stripes_n {}
    for {set k 0} {$k <= 14} {incr k} {
        lappend stripes_p [expr {$k % 2 ? "OUTP" : "foldp"}]
        lappend stripes_n [expr {$k % 2 ? "OUTN" : "foldn"}]
    }
    set rows [dict create]
    dict set rows cascp [mos_row [expr {$xc - 0.5 - [row_width 0.5 14]}] -35 nmos 0.5 5 $stripes_p [lrepeat 14 VBNC] {VBNC 0}]
    dict set rows cascn [mos_row [expr {$xc + 0.5}] -35 nmos 0.5 5 $stripes_n [lrepeat 14 VBNC] {VBNC 0}]
    lassign [dict get [dict get $rows cascp] bars VBNC] ax1 ay1 ax2 ay2
    lassign [dict get [dict get $rows cascn] bars VBNC] bx1 by1 bx2 by2
    rect m1 $ax2 $ay1 $bx1 $ay2

    set stripes {VSS VSS}
    for {set k 2} {$k <= 72} {incr k} {
        if {$k % 2} {
            lappend stripes VSS
        } else {
            lappend stripes [expr {[abba [expr {($k - 2) / 2}]] ? "foldn" : "foldp"}]
        }
    }
    lappend stripes VSS VSS
    set gates [concat VSS [lrepeat 72 VCMFB] VSS]
    set sink_x0 [expr {$xc - [row_width 1 74] / 2.0}]
    dict set rows sink [mos_row $sink_x0 -40.95 nmos 1 5 $stripes $gates {VCMFB 0}]

    set ring_x0 [expr {$sink_x0 - 0.85}]
    set ring_x1 [expr {2 * $xc - $ring_x0}]
    ring p $ring_x0 -41.57 $ring_x1 -29

    bus [dict get $rows cascp] foldp -32.2 -30.3
    bus [dict get $rows cascn] foldn -32.2 -30.3
    bus [dict get $rows cascp] OUTP -34.7 -32.8
    bus [dict get $rows cascn] OUTN -34.7 -32.8
    bus [dict get $rows sink] VSS -40.7 -39.45 7.5 [expr {$ring_x1 + 0.1}]
    ring_taps [expr {$ring_x0 + 0.085}] [expr {$ring_x1 - 0.085}] -40.7 -39.45
    bus [dict get $rows sink] foldp -39.05 -37.8
    bus [dict get $rows sink] foldn -37.4 -36.15
    return $rows
}

# one half of the common-mode feedback, x is the distance from the centre line

proc amp::cmfb_half {} {
    set line [dict create topc -45.8 botc -46.7 out -47.6 VCMFB -48.5 VCMO -49.4 VBN -50.3 \
        P2 -42.3 P1 -43.1 P1B -53.05 P2B -53.85]

    # capacitors, sense next to the centre line
    mim 2 -51.2
    mim 13 -51.2
    rect m3 0 -51.4 1.8 -44
    via2 -0.25 -48.7 0.25 -48.3
    rect m3 20.2 -46.95 21.5 -46.45
    via2 20.8 -46.9 21.3 -46.5

    # sense top plate from the output jog, refresh top plate from a via stack
    rect m3 3.2 -42.3 11.3 -41.9
    via3 3.3 -42.3 3.7 -41.9
    rect m4 3.2 -44.5 3.8 -41.84
    riser 11 -47.85 -41.9
    via2 10.75 -47.8 11.25 -47.4
    via2 23.75 -46 24.25 -45.6
    via3 23.8 -46 24.2 -45.6
    rect m4 19.5 -46.06 24.26 -45.54

    # transmission gates: d, clock of the nfet, terminal a, terminal b
    set gates {
        30.0 P1 out topc
        32.5 P2 topc VCMO
        35.0 P1 VCMFB botc
        37.5 P2 botc VBN
    }
    foreach {d clock a b} $gates {
        mos_row [expr {$d - 0.145}] -45.1 nmoslvt 0.15 1 [list $a $b] $clock [list $clock 0] 1
        within 1 0 -1 -51 {
            mos_row [expr {$d - 0.145}] 0 pmoslvt 0.35 1 [list $a $b] ${clock}B [list ${clock}B 0] 1
        }
        foreach {x net} [list $d $a [expr {$d + 0.44}] $b] {
            set y [dict get $line $net]
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] -45.1
            cut $x $y
        }
        foreach {x net} [list $d $a [expr {$d + 0.64}] $b] {
            set y [dict get $line $net]
            rect m1 [expr {$x - 0.13}] -51 [expr {$x + 0.13}] [expr {$y + 0.16}]
            cut $x $y
        }
        set gx [expr {$d + 0.22}]
        set y [dict get $line $clock]
        rect m1 [expr {$gx - 0.145}] -43.8 [expr {$gx + 0.145}] [expr {$y + 0.16}]
        cut $gx $y
        set gx [expr {$d + 0.32}]
        set y [dict get $line ${clock}B]
        rect m1 [expr {$gx - 0.175}] [expr {$y - 0.16}] [expr {$gx + 0.175}] -52.3
        cut $gx $y
    }

    # local lines
    foreach {net d1 d2} {topc 23.7 33.2 botc 20.75 38.2 out 10.7 30.4} {
        set y [dict get $line $net]
        rect m2 $d1 [expr {$y - 0.25}] $d2 [expr {$y + 0.25}]
    }
    set y [dict get $line VCMFB]
    rect m2 0 [expr {$y - 0.25}] 38.6 [expr {$y + 0.25}]

    # p-switch well and tap
    rect nwell 28.8 -55 39.6 -50.6
    rect nsubdiff 29.0 -54.75 39.4 -54.41
    rect li 29.0 -54.75 39.4 -54.41
    rect nsubdiffcont 29.3 -54.665 39.1 -54.495
    rect viali 29.3 -54.665 39.1 -54.495
}

# via stack from metal1 to metal4
proc amp::stack {x y} {
    via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# one side of the common-mode hold loop, beside the nmos cascodes; x is the distance from the
# centre line. auxd and idle cross to the other side on metal4.
proc amp::aux_half {vcmo_end vbn_end auxd_end idle_end} {
    # pair, same orientation, gates below
    mos_row 12.6 -33.1 nmoslvt 2 2 {auxd auxt} OUT {OUT -1} 1
    mos_row 15.6 -33.1 nmoslvt 2 2 {VCMFB auxt} VCMO {VCMO -1} 1

    # tail switch and tail source
    mos_row 18.6 -31.52 nmos 0.15 0.42 {auxt auxb} idle {idle -1} 1
    mos_row 19.75 -31.52 nmos 8 0.42 {auxb VSS} VBN {VBN -1} 1
    rect m1 19.055 -31.52 20.025 -31.1
    rect m1 28.055 -31.1 28.315 -29.0

    # common source over the pair
    foreach x {15.035 18.035 18.745} {
        rect m1 [expr {$x - 0.13}] -31.1 [expr {$x + 0.13}] -30.65
    }
    rect m1 14.905 -30.9 18.875 -30.65

    # input gate from the output bus of the cascodes
    via1 13.0 -33.55 13.26 -33.29
    rect m2 10.9 -33.58 13.29 -33.26

    # drain of the reference side to the sink gates
    via1 15.615 -32.9 15.875 -32.64
    rect m2 15.585 -35.79 15.905 -32.61
    via1 15.615 -35.76 15.875 -35.5

    # reference gate and tail bias on metal2 lines to their risers
    via1 16.9 -33.55 17.16 -33.29
    rect m2 16.87 -33.58 [expr {$vcmo_end + 0.3}] -33.26
    via2 [expr {$vcmo_end - 0.14}] -33.56 [expr {$vcmo_end + 0.14}] -33.28
    via1 23.87 -31.97 24.13 -31.71
    rect m2 23.84 -32.0 [expr {$vbn_end + 0.3}] -31.68
    via2 [expr {$vbn_end - 0.14}] -31.98 [expr {$vbn_end + 0.14}] -31.7

    # auxd and idle
    stack 12.745 -31.6
    rect m4 12.595 -31.86 12.895 -29.95
    rect m4 0 -30.25 [expr {$auxd_end + 0.15}] -29.95
    stack 18.965 -31.84
    rect m4 18.705 -32.65 19.225 -31.58
    rect m4 0 -32.65 [expr {$idle_end + 0.15}] -32.35
}

# stopped-clock detector, the loop's mirror and the range kick, left of the amplifier; x is the
# distance from the centre line. Returns the x of the kick's R12L strip at the top edge.
proc amp::restart {} {
    # timing capacitor, bottom plate on the VSS rail
    mim 43.3 -9.0
    rect m3 50.3 -9.2 52.0 -1.8
    rect m4 46.35 -34.41 46.65 -8.7

    # range kick beside it, top plate on the mirror's VCMFB drop, bottom plate up to the top edge
    # on a strip at x = strip
    set strip 41.5
    mim 35.3 -9.0 6.3
    rect m3 [expr {$strip - 0.3}] -2.5 [expr {$strip + 0.3}] 5.0
    rect m4 40.5 -10.2 45.195 -9.9
    rect m4 40.5 -10.2 41.1 -8.7

    # leak and inverter nmos
    mos_row 29.775 -31.52 nmos 8 0.42 {VSS tickmid ticks} {VBN VBN} {VBN -1} 1
    rect m1 29.79 -31.1 30.05 -29.0
    via1 33.87 -31.97 34.13 -31.71
    stack 46.5 -31.31
    mos_row 42.89 -34.9 nmos 1 0.42 {idle VSS} ticks {ticks 0} 1
    rect m1 44.195 -34.9 48.6 -34.48
    stack 43.035 -34.69
    via1 43.77 -34.29 44.03 -34.03
    rect m2 43.74 -34.32 46.69 -34.0
    via2 46.36 -34.3 46.64 -34.02
    via3 46.3 -34.36 46.7 -33.96

    # pmos in an extension of the amplifier's well, on its VDD bus
    rect nwell 41.2 -24.5 48.6 -16.8
    rect m2 41.2 -21.4 47.6 -19.2
    mos_row 41.9 -18.7 pmos 2 0.42 {auxd VDD} auxd {auxd 0} 1
    mos_row 44.9 -18.7 pmos 2 0.42 {VCMFB VDD} auxd {auxd 0} 1
    rect m1 44.19 -18.075 45.19 -17.845
    mos_row 42.89 -23.2 pmos 1 0.84 {idle VDD} ticks {ticks -1} 1
    mos_row 46.355 -22.18 pmos 0.15 0.42 {ticks VDD} P1B {P1B -1} 1
    foreach {x y} {44.335 -18.7 47.335 -18.7} {
        rect m1 [expr {$x - 0.13}] -19.53 [expr {$x + 0.13}] $y
        via1 [expr {$x - 0.13}] -19.5 [expr {$x + 0.13}] -19.24
    }
    foreach {x y} {44.325 -22.36 46.94 -21.76} {
        rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] -21.06
        via1 [expr {$x - 0.13}] -21.35 [expr {$x + 0.13}] -21.09
    }

    # mirror diode, and its drains down to the pair and the sink gates; the sink gates' drop
    # goes on up to the kick
    stack 42.045 -18.49
    via1 42.47 -18.09 42.73 -17.83
    rect m2 41.86 -18.675 42.76 -17.8
    rect m4 41.895 -30.25 42.195 -18.3
    stack 45.045 -18.49
    stack 45.045 -35.63
    rect m4 44.895 -35.89 45.195 -9.9

    # idle down to the inverter's nmos and the tails
    stack 43.035 -22.78
    rect m4 42.885 -34.95 43.185 -22.6

    # ticks to the inverter's gate and the set device
    rect m1 44.18 -23.635 46.66 -23.405
    stack 46.5 -23.52
    stack 46.5 -21.97

    # set device gate from the P1B riser
    via1 46.59 -22.63 46.85 -22.37
    rect m2 46.56 -22.66 58.4 -22.34
    via2 57.96 -22.64 58.24 -22.36

    # VCMO and VBN up from the feedback block's lines
    rect m2 38.4 -49.65 50.1 -49.15
    rect m2 38.4 -50.55 51.1 -50.05
    riser 49.8 -49.7 -33.12
    via2 49.66 -49.54 49.94 -49.26
    via2 49.66 -33.56 49.94 -33.28
    riser 50.8 -50.6 -31.54
    via2 50.66 -50.44 50.94 -50.16
    via2 50.66 -31.98 50.94 -31.7
    return $strip
}

proc amp::draw {x0 ytop} {
    set draw::transform [list 1 $x0 1 $ytop]
    set width 124.6
    set height 60.0
    set xc [expr {$width / 2.0}]

    # the blocks below the pair keep their own coordinates and are shifted
    # down by dy to clear the 10 um pair row
    set dy -5.0

    pair_block $xc
    within 1 0 1 $dy {
        set pmos [pmos_block $xc $width]
        set nmos [nmos_block $xc]
        within -1 $xc 1 0 cmfb_half
        within 1 $xc 1 0 cmfb_half
        within -1 $xc 1 0 {aux_half 49.8 50.8 42.045 43.035}
        within 1 $xc 1 0 {aux_half 61.3 59.7 12.745 18.965}
        set kick [expr {$x0 + $xc - [within -1 $xc 1 0 restart]}]
    }

    # stubs on the top edge
    set pins [dict create \
        P2B 1.0 P2 2.6 P1B 4.2 P1 5.8 VSS 9.0 \
        OUTP [expr {$xc - 3.5}] XP [expr {$xc - 1.3}] XN [expr {$xc + 1.3}] OUTN [expr {$xc + 3.5}] \
        VDD [expr {$width - 10.6}] VBP [expr {$width - 7.4}] VBPC [expr {$width - 5.8}] \
        VBNC [expr {$width - 4.2}] VBN [expr {$width - 2.6}] VCMO [expr {$width - 1.0}]]
    dict for {net x} $pins {
        set half [expr {$net in {VDD VSS} ? 1.5 : 0.3}]
        if {$net eq "XP"} {
            set bottom -2.94
            via1 [expr {$x - 0.13}] -2.91 [expr {$x + 0.13}] -2.65
        } else {
            set bottom -2.945
            via2 [expr {$x - $half + 0.1}] -2.9 [expr {$x + $half - 0.1}] -2.3
        }
        rect m2 [expr {$x - $half}] $bottom [expr {$x + $half}] 0
    }

    # XN gates are contacted under the pair row and reached on metal3. Two
    # bars side by side above the row coupled XP to XN by 10 fF.
    set x [dict get $pins XN]
    riser $x -13.605 -2.255
    via1 [expr {$x - 0.13}] -13.55 [expr {$x + 0.13}] -13.29
    via2 [expr {$x - 0.14}] -13.56 [expr {$x + 0.14}] -13.28

    within 1 0 1 $dy {
        set top [expr {-2.255 - $dy}]

        # supplies
        rect m3 7.5 -41.0 10.5 $top
        via2 7.7 -40.6 10.3 -39.55
        rect m3 [expr {$width - 12.1}] -54.8 [expr {$width - 9.1}] $top
        via2 [expr {$width - 11.9}] -21.3 [expr {$width - 9.3}] -19.3
        rect m1 [expr {$xc - 39.4}] -54.8 [expr {$width - 9.3}] -54.36
        via1 [expr {$width - 11.9}] -54.71 [expr {$width - 9.3}] -54.45
        via2 [expr {$width - 11.85}] -54.72 [expr {$width - 9.35}] -54.44

        # outputs
        foreach sign {-1 1} {
            set x [expr {$xc + $sign * 3.5}]
            riser $x -42.3 $top
            drop $x -27.45 -25.55
            drop $x -34.7 -32.8
        }

        # folding nodes, pair to cascodes and sinks
        foreach sign {-1 1} pair_bus {{-4.55 -3.3} {-6.2 -4.95}} sink_bus {{-39.05 -37.8} {-37.4 -36.15}} {
            set pair_bus [list [expr {[lindex $pair_bus 0] - $dy}] [expr {[lindex $pair_bus 1] - $dy}]]
            foreach offset {5.5 9.5} {
                set x [expr {$xc + $sign * $offset}]
                riser $x [lindex $sink_bus 0] [lindex $pair_bus 1]
                drop $x {*}$pair_bus
                drop $x -32.2 -30.3
                drop $x {*}$sink_bus
            }
        }

        # top sources to cascodes
        foreach sign {-1 1} top_bus {{-17.9 -15.7} {-14.4 -12.2}} {
            foreach offset {7.5 11.5} {
                set x [expr {$xc + $sign * $offset}]
                riser $x -24.95 [lindex $top_bus 1]
                drop $x {*}$top_bus
                drop $x -24.95 -23.05
            }
        }

        # tail, pair sources to the tail device
        foreach offset {-18 -15 15 18} {
            set x [expr {$xc + $offset}]
            riser $x -17.9 [expr {-6.6 - $dy}]
            drop $x -17.9 -15.7
            drop $x [expr {-7.85 - $dy}] [expr {-6.6 - $dy}]
        }

        # sink gates to the sense capacitors
        via1 [expr {$xc - 0.13}] -35.76 [expr {$xc + 0.13}] -35.5
        via2 [expr {$xc - 0.14}] -35.77 [expr {$xc + 0.14}] -35.49
        riser $xc -44.0 -35.49

        # bias gates, fed from the right-hand columns
        foreach {net row bar column} [list \
                VBP [dict get $pmos right] VBP [expr {$width - 7.4}] \
                VBPC [dict get $pmos cascn] VBPC [expr {$width - 5.8}] \
                VBNC [dict get $nmos cascn] VBNC [expr {$width - 4.2}]] {
            lassign [dict get $row bars $bar] bx1 by1 bx2 by2
            set y [expr {($by1 + $by2) / 2.0}]
            via1 [expr {$bx2 - 0.5}] [expr {$y - 0.13}] [expr {$bx2 - 0.24}] [expr {$y + 0.13}]
            rect m2 [expr {$bx2 - 0.53}] [expr {$y - 0.16}] [expr {$column + 0.3}] [expr {$y + 0.16}]
            riser $column [expr {$y - 0.3}] $top
            via2 [expr {$column - 0.25}] [expr {$y - 0.2}] [expr {$column + 0.25}] [expr {$y + 0.2}]
        }

        # clocks along the top and bottom of the feedback block, references in its middle
        foreach {net y} {P2 -42.3 P1 -43.1 P1B -53.05 P2B -53.85} {
            set column [dict get $pins $net]
            rect m2 [expr {$column - 0.3}] [expr {$y - 0.25}] [expr {$xc + 38.6}] [expr {$y + 0.25}]
            riser $column [expr {$y - 0.3}] $top
            via2 [expr {$column - 0.25}] [expr {$y - 0.2}] [expr {$column + 0.25}] [expr {$y + 0.2}]
        }
        foreach {net y} {VCMO -49.4 VBN -50.3} {
            set column [dict get $pins $net]
            rect m2 [expr {$xc - 38.6}] [expr {$y - 0.25}] [expr {$column + 0.3}] [expr {$y + 0.25}]
            riser $column [expr {$y - 0.3}] $top
            via2 [expr {$column - 0.25}] [expr {$y - 0.2}] [expr {$column + 0.25}] [expr {$y + 0.2}]
        }
    }

    set absolute [dict create]
    dict for {net x} $pins {
        dict set absolute $net [expr {round(($x0 + $x) * 200.0) / 200.0}]
    }
    return [dict create width $width height $height pins $absolute kick $kick]
}

proc draw_amplifier {x0 ytop} {
    units microns
    catch {amp::draw $x0 $ytop} result options
    set draw::transform {1 0 1 0}
    units microns
    return -options $options $result
}
