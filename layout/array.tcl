namespace eval arr {
    namespace path ::draw

    # unit assignment, top row first: P Cs+, N Cs-, S Ct+, T Ct-, D dummy
    # cs+ and cs- sit in crossed halves rather than alternate columns, so that every
    # unit reaches its own summing-node track without a metal5 bridge over the other
    # track (11 fF less on XP and XN). the flip-around gain is Cs/Cs on each side,
    # so matching between cs+ and cs- matters little.
    variable plan {
        DDDDDDDDDDDDDDDDDDDD
        DNNNNNNNNTSPPPPPPPPD
        DPPPPPPPPSTNNNNNNNND
        DDDDDDDDDDDDDDDDDDDD
    }

    # array grid
    variable unit 7.0
    variable pitch 8.6
    variable margin 4.0
    variable columns 20
    variable rows 4

    # rails and clock lines below the devices, bottom edge first
    variable lines {
        VSS {2.4 3.9}
        VDD {4.3 5.8}
        P2 {6.2 7.0}
        P2B {7.4 8.2}
        P1E {8.6 9.2}
        VCMI {9.6 10.2}
        OUTN {10.6 11.4}
        OUTP {11.8 12.6}
    }
    variable device_floor 13.2

    # plate buses between the devices and the array
    variable buses {
        B {22.4 26.4}
        A {27.9 31.9}
        TN {32.4 33.6}
        TP {34.1 35.3}
        VSS {35.8 37.3}
    }
    variable array_floor 39.3
    variable channel 8.0
}

proc arr::line_y {name} {
    variable lines
    return [dict get $lines $name]
}

proc arr::bus_y {name} {
    variable buses
    return [dict get $buses $name]
}

# geometry of the array

proc arr::centre {} {
    variable margin
    variable pitch
    variable unit
    variable columns
    return [expr {$margin + ($columns / 2 - 1) * $pitch + $unit + ($pitch - $unit) / 2.0}]
}

proc arr::column_x {column} {
    variable margin
    variable pitch
    return [expr {$margin + $column * $pitch}]
}

proc arr::row_y {row} {
    variable array_floor
    variable unit
    variable channel
    set gap 2.2
    switch $row {
        0 {return $array_floor}
        1 {return [expr {$array_floor + $unit + $gap}]}
        2 {return [expr {$array_floor + 2 * $unit + $gap + $channel}]}
        3 {return [expr {$array_floor + 3 * $unit + 2 * $gap + $channel}]}
    }
}

# plate outline: 0.2 um of metal3 around capm, 0.8 um on the side that holds the contacts
proc arr::plate {row} {
    variable unit
    set yb [row_y $row]
    if {$row <= 1} {
        return [list [expr {$yb - 0.8}] [expr {$yb + $unit + 0.2}]]
    }
    return [list [expr {$yb - 0.2}] [expr {$yb + $unit + 0.8}]]
}

proc arr::letter {row column} {
    variable plan
    set lines [lreverse [string trim $plan]]
    return [string index [lindex $lines $row] $column]
}

proc arr::in_ring {row column} {
    variable rows
    variable columns
    return [expr {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1}]
}

# channel levels between rows 1 and 2 (top plates)
proc arr::level {name} {
    variable unit
    set base [expr {[row_y 1] + $unit}]
    set offsets {
        L {2.4 3.0}
        L_pad {2.1 3.3}
        middle {3.2 4.8}
        U {5.0 5.6}
        U_pad {4.7 5.9}
    }
    lassign [dict get $offsets $name] a b
    return [list [expr {$base + $a}] [expr {$base + $b}]]
}

proc arr::track_net {track side} {
    if {($track eq "L") == ($side < 0)} {
        return XP
    }
    return XN
}

# one MIM unit; returns the bottom-plate strap it needs, if any
proc arr::draw_unit {row column} {
    variable unit
    variable pitch
    set code [letter $row $column]
    set xl [column_x $column]
    set xr [expr {$xl + $unit}]
    set cx [expr {$xl + $unit / 2.0}]
    set yb [row_y $row]
    set yt [expr {$yb + $unit}]
    lassign [plate $row] p1 p2
    set outer [expr {$row <= 1 ? -1 : 1}]

    rect m3 [expr {$xl - 0.2}] $p1 [expr {$xr + 0.2}] $p2
    rect mimcap $xl $yb $xr $yt

    # top-plate contact on the channel side, or on the outer side for a dummy
    set side [expr {$code eq "D" ? $outer : -$outer}]
    if {$side < 0} {
        set c1 [expr {$yb + 0.2}]
    } else {
        set c1 [expr {$yt - 0.7}]
    }
    set c2 [expr {$c1 + 0.5}]
    rect m4 [expr {$cx - 0.3}] [expr {$c1 - 0.005}] [expr {$cx + 0.3}] [expr {$c2 + 0.005}]
    rect mimcc [expr {$cx - 0.295}] $c1 [expr {$cx + 0.295}] $c2

    # a dummy shorts its top plate to its own bottom plate
    if {$code eq "D"} {
        if {$outer < 0} {
            set v1 [expr {$yb - 0.7}]
            set v2 [expr {$yb - 0.36}]
            rect m4 [expr {$cx - 0.6}] [expr {$v1 - 0.06}] [expr {$cx + 0.6}] $c2
        } else {
            set v1 [expr {$yt + 0.36}]
            set v2 [expr {$yt + 0.7}]
            rect m4 [expr {$cx - 0.6}] $c1 [expr {$cx + 0.6}] [expr {$v2 + 0.06}]
        }
        rect via3 [expr {$cx - 0.55}] $v1 [expr {$cx + 0.55}] $v2
    }

    # ring dummies join their neighbours on metal3 and need no strap
    if {[in_ring $row $column]} {
        # the bottom row is left open under the XP and XN corridors
        set open [expr {$row == 0 && ($column == 8 || $column == 10)}]
        if {($row == 0 || $row == 3) && $column < 19 && !$open} {
            rect m3 [expr {$xr + 0.2}] $p1 [expr {$xl + $pitch - 0.2}] $p2
        }
        if {($column == 0 || $column == 19) && $row < 3} {
            lassign [plate [expr {$row + 1}]] q1 q2
            rect m3 [expr {$xl - 0.2}] $p2 [expr {$xr + 0.2}] $q1
        }
        return {}
    }

    # strap position: row 1 on the outer side of the unit, row 2 on the inner side
    set half [expr {$cx < [centre] ? -1 : 1}]
    set bottom_net [dict get {P SP N SN S TP T TN D VSS} $code]
    if {$row == 1} {
        set s1 [expr {$half < 0 ? $xl + 0.3 : $xr - 2.3}]
        set s2 [expr {$s1 + 2.0}]
        rect via2 [expr {$s1 + 0.1}] [expr {$yb - 0.7}] [expr {$s2 - 0.1}] [expr {$yb - 0.36}]
        return [list $bottom_net $s1 $s2 [expr {$yb - 0.3}] $half]
    }
    set v1 [expr {$yt + 0.36}]
    set v2 [expr {$yt + 0.7}]
    set s1 [expr {$half < 0 ? $xr - 2.3 : $xl + 0.3}]
    set s2 [expr {$s1 + 2.0}]
    rect via2 [expr {$s1 + 0.1}] $v1 [expr {$s2 - 0.1}] $v2
    set below_net [dict get {P SP N SN S TP T TN D VSS} [letter 1 $column]]
    if {$bottom_net eq $below_net} {
        return [list $bottom_net $s1 $s2 [expr {$yt + 0.76}] $half]
    }

    # under a row-1 plate of another net the strap narrows to 0.8 um, because at
    # full width it couples the two plate nets by about 2 fF a unit
    set plate_top [expr {[row_y 1] + $unit + 0.3}]
    set plate_bottom [expr {[row_y 1] - 0.9}]
    set n1 [expr {($s1 + $s2) / 2.0 - 0.4}]
    rect m2 $s1 $plate_top $s2 [expr {$yt + 0.76}]
    rect m2 $n1 $plate_bottom [expr {$n1 + 0.8}] $plate_top
    return [list $bottom_net $s1 $s2 $plate_bottom $half]
}

# top-plate strip from a unit to its track in the channel: row 1 reaches the
# lower track and row 2 the upper one
proc arr::top_route {row column} {
    variable unit
    set code [letter $row $column]
    if {$code eq "D"} {
        return {}
    }
    set net [dict get {P XP N XN S XP T XN} $code]
    set cx [expr {[column_x $column] + $unit / 2.0}]
    set side [expr {$cx < [centre] ? -1 : 1}]
    set track [expr {$row == 1 ? "L" : "U"}]
    if {$net ne [track_net $track $side]} {
        error "draw_array: unit $code at row $row column $column cannot reach $net"
    }
    lassign [level $track] t1 t2
    if {$row == 1} {
        rect m4 [expr {$cx - 0.3}] [expr {[row_y 1] + $unit - 0.705}] [expr {$cx + 0.3}] $t2
    } else {
        rect m4 [expr {$cx - 0.3}] $t1 [expr {$cx + 0.3}] [expr {[row_y 2] + 0.705}]
    }
    return [list $track $side $cx]
}

# devices

# kit generator drawn into a cell of our own name, so that a device of the same
# size in the amplifier section never shares its cell
proc arr::make_cell {name device parameters} {
    if {[cellname list exists $name]} {
        return
    }
    set parameters [dict merge [sky130::${device}_defaults] $parameters]
    set parameters [sky130::${device}_check $parameters]
    cellname create $name
    magic::pushstack $name
    units internal
    box values 0 0 0 0
    sky130::${device}_draw $parameters
    property library sky130
    property gencell $device
    property parameters $parameters
    magic::popstack
    units microns
}

# places a device cell centred on cx with its outline on the device floor; returns its centre y
proc arr::place {cell instance cx} {
    variable device_floor
    lassign $draw::transform - x0 - y0
    box values 0 0 0 0
    getcell $cell
    identify $instance
    select cell $instance
    lassign [box values] a b c d
    set w [expr {$c - $a}]
    set h [expr {$d - $b}]
    move to [grid [expr {$x0 + $cx - $w / 2.0}]]um [grid [expr {$y0 + $device_floor}]]um
    select clear
    return [expr {$device_floor + $h / 2.0}]
}

# generator geometry: stripes at pitch p about the centre, fingers h tall, gate
# pads alternating bottom and top on the nfet (L = 0.15) and all at the bottom on
# the pfet (topc 0), whose diffusion sits 0.18 um above the cell centre
proc arr::mos {kind nf h cx cy} {
    if {$kind eq "n"} {
        set p 0.48
        set shift 0.0
    } else {
        set p 0.64
        set shift 0.18
    }
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$cx + ($i - $nf / 2.0) * $p}]
    }
    set y1 [expr {$cy + $shift - $h / 2.0}]
    set y2 [expr {$cy + $shift + $h / 2.0}]
    set ring [expr {$nf / 2.0 * $p + 0.57}]
    return [dict create kind $kind nf $nf p $p h $h cx $cx cy $cy stripes $stripes \
        y1 $y1 y2 $y2 ring $ring]
}

# substrate or well tap: contacts on one vertical side of the guard ring, metal2 down to a rail
proc arr::tap {device side rail} {
    dict with device {}
    set xm [expr {$cx + $side * $ring}]
    set m1 [expr {$cy - 1.0}]
    set m2 [expr {$cy + 1.0}]
    via mcon [expr {$xm - 0.085}] $cy [expr {$xm + 0.085}] $m2
    rect m1 [expr {$xm - 0.16}] [expr {$m1 - 0.06}] [expr {$xm + 0.16}] [expr {$m2 + 0.06}]
    via via1 [expr {$xm - 0.13}] $m1 [expr {$xm + 0.13}] [expr {$m1 + 0.5}]
    lassign [line_y $rail] r1 r2
    rect m2 [expr {$xm - 0.16}] $r1 [expr {$xm + 0.16}] [expr {$m1 + 0.56}]
    via via2 [expr {$xm - 0.14}] [expr {$r1 + 0.1}] [expr {$xm + 0.14}] [expr {$r2 - 0.1}]
}

# gate contacts joined on metal1; returns the x of the metal2 drop and the top of its via
proc arr::gate {device side} {
    dict with device {}
    set first [expr {$cx - ($nf - 1) / 2.0 * $p - 0.145}]
    set last [expr {$cx + ($nf - 1) / 2.0 * $p + 0.145}]
    if {$kind eq "n"} {
        # loop outside the guard ring joins the top and bottom pads
        set xo [expr {$cx + $side * ($ring + 0.485)}]
        set l1 [expr {$xo - 0.15}]
        set l2 [expr {$xo + 0.15}]
        set top1 [expr {$y2 + 0.16}]
        set top2 [expr {$y2 + 0.39}]
        set bottom1 [expr {$y1 - 0.39}]
        set bottom2 [expr {$y1 - 0.16}]
        set a [expr {$side < 0 ? $l1 : $first}]
        set b [expr {$side < 0 ? $last : $l2}]
        rect m1 $a $top1 $b $top2
        rect m1 $a $bottom1 $b $bottom2
        rect m1 $l1 $bottom1 $l2 $top2
        via via1 [expr {$xo - 0.13}] [expr {$cy - 0.5}] [expr {$xo + 0.13}] [expr {$cy + 0.5}]
        return [list $xo [expr {$cy + 0.56}]]
    }
    set pad [expr {$y1 - 0.32}]
    set xo [expr {$cx + $side * ($nf / 2.0 * $p + 0.5)}]
    set a [expr {$side < 0 ? $xo - 0.16 : $first}]
    set b [expr {$side < 0 ? $last : $xo + 0.16}]
    rect m1 $a [expr {$pad - 0.15}] $b [expr {$pad + 0.15}]
    via via1 [expr {$xo - 0.13}] [expr {$pad - 0.13}] [expr {$xo + 0.13}] [expr {$pad + 0.13}]
    return [list $xo [expr {$pad + 0.19}]]
}

proc arr::gate_to_line {device side line} {
    lassign [gate $device $side] xo top
    lassign [line_y $line] r1 r2
    rect m2 [expr {$xo - 0.18}] $r1 [expr {$xo + 0.18}] $top
    via via2 [expr {$xo - 0.14}] [expr {$r1 + 0.1}] [expr {$xo + 0.14}] [expr {$r2 - 0.1}]
}

# via1 on a source or drain stripe, which is narrower than the via
proc arr::stripe_via {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# via1 on every other stripe; parity 0 takes the even stripes
proc arr::stripe_vias {device parity y1 y2} {
    set xs {}
    set i 0
    foreach x [dict get $device stripes] {
        if {$i % 2 == $parity} {
            stripe_via $x $y1 $y2
            lappend xs $x
        }
        incr i
    }
    return $xs
}

# transmission-gate half: even stripes go up on metal2 fingers to a bar above the
# guard ring and the plate bus, odd stripes down to the output line. a bar over
# the whole device instead adds about 10 fF between SP and OUTP.
proc arr::flip {device bus output} {
    dict with device {}
    set mid [expr {($y1 + $y2) / 2.0}]
    set above [expr {$cy + ($kind eq "n" ? $h / 2.0 + 1.0 : $h / 2.0 + 0.85)}]
    lassign $bus b1 b2
    lassign [line_y $output] o1 o2
    set i 0
    foreach x $stripes {
        if {$i % 2 == 0} {
            stripe_via $x [expr {$mid + 0.4}] [expr {$y2 - 0.1}]
            rect m2 [expr {$x - 0.15}] [expr {$mid + 0.34}] [expr {$x + 0.15}] $above
        } else {
            stripe_via $x [expr {$y1 + 0.1}] [expr {$mid - 0.4}]
            rect m2 [expr {$x - 0.15}] $o1 [expr {$x + 0.15}] [expr {$mid - 0.34}]
            rect via2 [expr {$x - 0.14}] [expr {$o1 + 0.1}] [expr {$x + 0.14}] [expr {$o2 - 0.1}]
        }
        incr i
    }
    set left [expr {[lindex $stripes 0] - 0.15}]
    set right [expr {[lindex $stripes end] + 0.15}]
    rect m2 $left $above $right $b2
    via via2 [expr {$left + 0.1}] [expr {$b1 + 0.1}] [expr {$right - 0.1}] [expr {$b2 - 0.1}]
}

# each stripe on its own metal2 finger down to the line of its net
proc arr::fingers_down {device nets} {
    dict with device {}
    set mid [expr {($y1 + $y2) / 2.0}]
    set i 0
    foreach x $stripes {
        set net [lindex $nets [expr {$i % 2}]]
        lassign [line_y $net] o1 o2
        stripe_via $x [expr {$y1 + 0.1}] [expr {$mid - 0.4}]
        rect m2 [expr {$x - 0.15}] $o1 [expr {$x + 0.15}] [expr {$mid - 0.34}]
        rect via2 [expr {$x - 0.14}] [expr {$o1 + 0.1}] [expr {$x + 0.14}] [expr {$o2 - 0.1}]
        incr i
    }
}

# vertical met2 stub from the bottom edge up to y
proc arr::stub {net x width y} {
    variable pins
    set half [expr {$width / 2.0}]
    rect m2 [expr {$x - $half}] 0 [expr {$x + $half}] $y
    dict set pins $net $x
}

proc arr::stub_from_line {net x width} {
    lassign [line_y $net] r1 r2
    stub $net $x $width $r2
    via via2 [expr {$x - $width / 2.0 + 0.1}] [expr {$r1 + 0.1}] [expr {$x + $width / 2.0 - 0.1}] [expr {$r2 - 0.1}]
}

proc draw_array {x0 y0} {
    set saved_snap [snap]
    snap internal
    units microns
    set draw::transform [list 1 $x0 1 $y0]
    set arr::pins [dict create]

    set xc [arr::centre]
    set width [expr {2 * $xc}]
    lassign [arr::plate 3] - height

    # capacitor units and their straps
    set straps {}
    set landings {}
    for {set row 0} {$row < $arr::rows} {incr row} {
        for {set column 0} {$column < $arr::columns} {incr column} {
            set strap [arr::draw_unit $row $column]
            if {$strap ne {}} {
                lappend straps $strap
            }
            if {$row == 1 || $row == 2} {
                set landing [arr::top_route $row $column]
                if {$landing ne {}} {
                    lappend landings $landing
                }
            }
        }
    }

    # summing-node tracks, which XP and XN swap at the centre line
    lassign [arr::level L] l1 l2
    lassign [arr::level U] u1 u2
    lassign [arr::level middle] m1 m2
    set corridor 8.6
    foreach track {L U} {
        foreach side {-1 1} {
            set reach [expr {$corridor + 0.3}]
            foreach landing $landings {
                lassign $landing t s x
                if {$t eq $track && $s == $side} {
                    set reach [expr {max($reach, abs($x - $xc) + 0.3)}]
                }
            }
            dict set extent $track$side [expr {$xc + $side * $reach}]
        }
    }
    draw::rect m4 [dict get $extent L-1] $l1 [expr {$xc - 0.4}] $l2
    draw::rect m4 [dict get $extent U-1] $u1 [expr {$xc - 2.0}] $u2
    draw::rect m4 $xc $l1 [dict get $extent L1] $l2
    draw::rect m4 [expr {$xc - 1.6}] $u1 [dict get $extent U1] $u2

    # XP crosses on metal4, XN over it on metal5
    lassign [arr::level L_pad] lp1 lp2
    lassign [arr::level U_pad] up1 up2
    draw::rect m4 [expr {$xc - 1.6}] $l1 [expr {$xc - 0.4}] $u2
    draw::via via4 [expr {$xc - 3.2}] $up1 [expr {$xc - 2.0}] $up2
    draw::via via4 $xc $lp1 [expr {$xc + 1.2}] $lp2
    draw::rect m5 [expr {$xc - 3.4}] $m1 [expr {$xc - 1.8}] [expr {$up2 + 0.2}]
    draw::rect m5 [expr {$xc - 3.4}] $m1 [expr {$xc + 1.4}] $m2
    draw::rect m5 [expr {$xc - 0.2}] [expr {$lp1 - 0.2}] [expr {$xc + 1.4}] $m2

    # plate buses, SP and SN swapped at the centre line the same way
    lassign [arr::bus_y A] a1 a2
    lassign [arr::bus_y B] b1 b2
    set left [expr {$arr::margin - 0.2}]
    set right [expr {$width - $left}]
    draw::rect m3 $left $b1 [expr {$xc - 1.0}] $b2
    draw::rect m3 $left $a1 [expr {$xc + 0.6}] $a2
    draw::rect m3 [expr {$xc - 0.6}] $b1 [expr {$xc + 0.6}] $a2
    draw::rect m3 [expr {$xc - 0.6}] $b1 $right $b2
    draw::rect m3 [expr {$xc + 1.0}] $a1 $right $a2
    draw::rect m2 [expr {$xc - 3.0}] $b1 [expr {$xc - 1.1}] [expr {$a1 - 0.1}]
    draw::rect m2 [expr {$xc - 3.0}] [expr {$b2 + 0.1}] [expr {$xc + 3.0}] [expr {$a1 - 0.1}]
    draw::rect m2 [expr {$xc + 1.1}] [expr {$b2 + 0.1}] [expr {$xc + 3.0}] $a2
    draw::via via2 [expr {$xc - 2.9}] [expr {$b1 + 0.1}] [expr {$xc - 1.2}] [expr {$b2 - 0.1}]
    draw::via via2 [expr {$xc + 1.2}] [expr {$a1 + 0.1}] [expr {$xc + 2.9}] [expr {$a2 - 0.1}]
    set bus_of {
        SP,-1 B SP,1 A SN,-1 A SN,1 B
        TP,-1 TP TP,1 TP TN,-1 TN TN,1 TN VSS,-1 VSS VSS,1 VSS
    }
    # straps narrow to 1 um where they pass under the other buses
    lassign [arr::bus_y VSS] - band_top
    set band_top [expr {$band_top + 0.3}]
    set bus_reach [dict create]
    foreach strap $straps {
        lassign $strap net s1 s2 top side
        set bus [dict get $bus_of $net,$side]
        lassign [arr::bus_y $bus] y1 y2
        set n1 [expr {($s1 + $s2) / 2.0 - 0.5}]
        draw::rect m2 $s1 $y1 $s2 $y2
        draw::rect m2 $n1 $y2 [expr {$n1 + 1.0}] $band_top
        draw::rect m2 $s1 $band_top $s2 $top
        draw::via via2 [expr {$s1 + 0.1}] [expr {$y1 + 0.1}] [expr {$s2 - 0.1}] [expr {$y2 - 0.1}]
        dict lappend bus_reach $bus $s1 $s2
    }
    foreach bus {TP TN} {
        if {[dict exists $bus_reach $bus]} {
            lassign [arr::bus_y $bus] y1 y2
            set xs [dict get $bus_reach $bus]
            draw::rect m3 [tcl::mathfunc::min {*}$xs] $y1 [tcl::mathfunc::max {*}$xs] $y2
        }
    }

    # VSS bus to the dummy ring and the VSS rail
    lassign [arr::bus_y VSS] v1 v2
    lassign [arr::plate 0] ring_bottom -
    draw::rect m3 1.0 $v1 [expr {$width - 1.0}] $v2
    foreach column {0 19} {
        set xl [arr::column_x $column]
        draw::rect m3 [expr {$xl - 0.2}] $v1 [expr {$xl + 7.2}] $ring_bottom
    }
    foreach column {9 10} {
        set xl [arr::column_x $column]
        draw::rect m3 [expr {$xl + 2.5}] $v1 [expr {$xl + 4.5}] $ring_bottom
    }
    lassign [arr::line_y VSS] r1 r2
    foreach x [list 2.0 [expr {$width - 2.5}]] {
        draw::rect m2 [expr {$x - 1.0}] $r1 [expr {$x + 1.0}] $v2
        draw::via via2 [expr {$x - 0.9}] [expr {$v1 + 0.1}] [expr {$x + 0.9}] [expr {$v2 - 0.1}]
        draw::via via2 [expr {$x - 0.9}] [expr {$r1 + 0.1}] [expr {$x + 0.9}] [expr {$r2 - 0.1}]
    }

    # device cells
    arr::make_cell arr_flip_n sky130_fd_pr__nfet_01v8_lvt {w 6 l 0.15 nf 14}
    arr::make_cell arr_flip_p sky130_fd_pr__pfet_01v8_lvt {w 5 l 0.35 nf 34 topc 0}
    arr::make_cell arr_reset_n sky130_fd_pr__nfet_01v8_lvt {w 5 l 0.15 nf 2}
    arr::make_cell arr_reset_p sky130_fd_pr__pfet_01v8_lvt {w 5 l 0.35 nf 4 topc 0}
    arr::make_cell arr_early_n sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 2}

    # flip switches, P half on the left and N half mirrored on the right
    foreach {side nfet pfet bus output} {
        -1 arr_xflpn arr_xflpp B OUTP
        1 arr_xflnn arr_xflnp B OUTN
    } {
        set x [expr {$xc + $side * 20.5}]
        set cy [arr::place arr_flip_n $nfet $x]
        set n [arr::mos n 14 6.0 $x $cy]
        arr::flip $n [arr::bus_y $bus] $output
        arr::gate_to_line $n $side P2
        arr::tap $n [expr {-$side}] VSS

        set x [expr {$xc + $side * 39.0}]
        set cy [arr::place arr_flip_p $pfet $x]
        set p [arr::mos p 34 5.0 $x $cy]
        arr::flip $p [arr::bus_y $bus] $output
        arr::gate_to_line $p $side P2B
        arr::tap $p [expr {-$side}] VDD
    }

    # summing-node switches to VCMI under the XP and XN corridors
    foreach {side instance net} {-1 arr_xp1ep XP 1 arr_xp1en XN} {
        set x [expr {$xc + $side * 10.615}]
        set cy [arr::place arr_early_n $instance $x]
        set e [arr::mos n 2 5.0 $x $cy]
        arr::gate_to_line $e $side P1E
        arr::tap $e [expr {-$side}] VSS

        # source stripes to VCMI
        set xs [arr::stripe_vias $e 0 [expr {$cy - 2.4}] [expr {$cy - 0.4}]]
        lassign [arr::line_y VCMI] o1 o2
        set a [expr {[lindex $xs 0] - 0.13}]
        set b [expr {[lindex $xs end] + 0.13}]
        draw::rect m2 $a $o1 $b [expr {$cy - 0.34}]
        draw::via via2 [expr {$a + 0.1}] [expr {$o1 + 0.1}] [expr {$b - 0.1}] [expr {$o2 - 0.1}]

        # drain stripe to the corridor and the stub
        set xd [lindex [dict get $e stripes] 1]
        set xk [expr {$xc + $side * $corridor}]
        set y1 [expr {$cy + 1.1}]
        set y2 [expr {$cy + 2.1}]
        arr::stripe_via $xd [expr {$y1 + 0.05}] [expr {$y2 - 0.05}]
        draw::rect m2 [expr {$xd + $side * 0.19}] $y1 $xk $y2
        arr::stub $net $xk 0.6 $y2
        draw::via via2 [expr {$xk - 0.24}] [expr {$y1 + 0.05}] [expr {$xk + 0.24}] [expr {$y2 - 0.05}]
        draw::rect m3 [expr {$xk - 0.3}] $y1 [expr {$xk + 0.3}] [expr {$y2 + 1.0}]
        draw::via via3 [expr {$xk - 0.24}] [expr {$y2 + 0.1}] [expr {$xk + 0.24}] [expr {$y2 + 0.9}]
        draw::rect m4 [expr {$xk - 0.3}] [expr {$y2 + 0.04}] [expr {$xk + 0.3}] $l2
    }

    # output reset between the halves
    set x [expr {$xc - 2.5}]
    set cy [arr::place arr_reset_n arr_xrstn $x]
    set n [arr::mos n 2 5.0 $x $cy]
    arr::fingers_down $n {OUTP OUTN}
    lassign [arr::gate $n -1] xo top
    arr::stub P1 $xo 0.6 $top
    arr::tap $n 1 VSS

    set x [expr {$xc + 3.2}]
    set cy [arr::place arr_reset_p arr_xrstp $x]
    set p [arr::mos p 4 5.0 $x $cy]
    arr::fingers_down $p {OUTP OUTN}
    lassign [arr::gate $p -1] xo top
    arr::stub P1B [expr {$xo - 0.2}] 0.6 $top
    arr::tap $p 1 VDD

    # line extents, from the centre line except for the rails
    set span {
        VSS {1.0 -1.0}
        VDD {5.0 27.8}
        P2 {-52.3 25.3}
        P2B {-50.7 52.3}
        P1E {-15.3 12.5}
        VCMI {-11.3 11.3}
        OUTN {-2.8 49.5}
        OUTP {-49.5 4.8}
    }
    dict for {line range} $span {
        lassign $range a b
        lassign [arr::line_y $line] r1 r2
        if {$line eq "VSS"} {
            draw::rect m3 $a $r1 [expr {$width + $b}] $r2
        } elseif {$line eq "VDD"} {
            draw::rect m3 $a $r1 [expr {$xc + $b}] $r2
        } else {
            draw::rect m3 [expr {$xc + $a}] $r1 [expr {$xc + $b}] $r2
        }
    }

    # stubs
    arr::stub_from_line VDD 6.5 3.0
    arr::stub_from_line VSS [expr {$width - 2.5}] 3.0
    arr::stub_from_line P2 [expr {$xc - 52.0}] 0.6
    arr::stub_from_line P2B [expr {$xc + 52.0}] 0.6
    arr::stub_from_line P1E [expr {$xc - 15.0}] 0.6
    arr::stub_from_line VCMI [expr {$xc - 0.8}] 0.6
    arr::stub_from_line OUTP [expr {$xc - 13.0}] 0.6
    arr::stub_from_line OUTN [expr {$xc + 13.0}] 0.6
    foreach {net side bus} {SP -1 B SN 1 B TP -1 TP TN 1 TN} {
        set x [expr {$xc + $side * ($net in {SP SN} ? 26.2 : 6.0)}]
        lassign [arr::bus_y $bus] y1 y2
        arr::stub $net $x 0.6 $y2
        draw::via via2 [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
    }

    set pins [dict create]
    dict for {net x} $arr::pins {
        dict set pins $net [draw::grid [expr {$x0 + $x}]]
    }
    set draw::transform {1 0 1 0}
    snap $saved_snap
    units microns
    return [dict create width [draw::grid $width] height [draw::grid $height] pins $pins]
}
