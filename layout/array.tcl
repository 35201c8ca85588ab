namespace eval arr {
    namespace path ::draw

    # unit assignment, top row first: P Cs A+, N Cs A-, p Cs B+, n Cs B-, S Ct+, T Ct-, D dummy
    # slice A and Ct keep the middle rows around one channel, in crossed halves so that
    # each summing node has one track there and reaches it without a metal5 bridge.
    # slice B takes the outer rows, each facing a channel of its own, with its halves
    # crossed the same way, so that all six groups share the centre of the array.
    variable plan {
        DDDDDDDDDDDDDDDDDDDD
        DnnnnnnnnDDppppppppD
        DNNNNNNNNTSPPPPPPPPD
        DPPPPPPPPSTNNNNNNNND
        DppppppppDDnnnnnnnnD
        DDDDDDDDDDDDDDDDDDDD
    }
    variable top_net {P XP N XN S XP T XN p XPB n XNB}
    variable bottom_net {P SP N SN S TP T TN p SPB n SNB D VSS}

    # array grid
    variable unit 7.0
    variable pitch 8.6
    variable margin 4.0
    variable columns 20
    variable rows 6

    # capm gaps between rows, bottom first. Each row's plate extends 0.8 um on its wide side
    # for the strap vias, and its top-plate contacts face the channel of its track.
    variable gaps {4.0 2.2 8.0 2.2 4.0}
    variable wide_side {-1 -1 -1 1 1 1}
    variable contact_side {-1 -1 1 -1 1 1}

    # strap lanes in a unit, from its outer edge; slice B's rows share the middle lane,
    # the top row strapping up and the others down; the bus of each row
    variable lanes {0.3 2.9 5.5}
    variable lane_width 1.2
    variable lane_of {1 1 2 0 3 2 4 1}
    variable bus_of_row {1 C 2 B 3 A 4 E}

    # horizontal metal3 lines below the devices and buses above them, bottom first:
    # name, height, space above. The halves of the 12-bit load sit on either side of the
    # outputs, each next to its own output, because in the 10-bit range each follows its
    # output and a capacitor between them counts twice on each.
    variable line_stack {
        VSS 1.5 0.4  VDD 1.5 0.4  P2RB 0.6 0.4  P2R 0.6 0.4  P2B 0.6 0.4  P2 0.6 0.4
        R12LB 0.6 0.4  R12L 0.6 0.4  P1E 0.6 0.4  VCMI 0.6 0.4  LOCAL 0.6 0.4
        LOADN 0.6 0.4  OUTN 2.0 0.4  OUTP 2.0 0.4  LOADP 0.6 0.6
    }
    variable bus_stack {
        B 4.0 1.5  A 4.0 1.2  XNB 0.6 0.6  XPB 0.6 0.6  C 2.0 0.4  VSS 1.5 0.4
        TN 1.2 0.4  TP 1.2 1.2
    }
    # plate buses of the top row of slice B, above the ring
    variable top_stack {E 2.0 1.5 F 3.0 0.0}
    variable lines_floor 2.4
    variable device_height 8.1
    variable device_gap 1.4
}

# stacks a list of name, height, space; returns the ranges and the top
proc arr::stack {y items} {
    set ranges [dict create]
    foreach {name height space} $items {
        dict set ranges $name [list $y [expr {$y + $height}]]
        set y [expr {$y + $height + $space}]
    }
    return [list $ranges $y]
}

proc arr::setup {} {
    variable line_stack
    variable bus_stack
    variable top_stack
    variable lines_floor
    variable device_height
    variable device_gap
    variable lines
    variable buses
    variable device_floor
    variable array_floor
    lassign [stack $lines_floor $line_stack] lines device_floor
    lassign [stack [expr {$device_floor + $device_height + $device_gap}] $bus_stack] buses top
    # the last space above TP is the 1.2 um from the ring's plates
    set array_floor [expr {$top + 0.8}]
    lassign [plate 5] - ring_top
    lassign [stack [expr {$ring_top + 1.2}] $top_stack] upper -
    set buses [dict merge $buses $upper]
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

# centre of the gap between a column and the next
proc arr::gap_x {column} {
    variable pitch
    return [expr {[centre] + ($column - 9) * $pitch}]
}

proc arr::row_y {row} {
    variable array_floor
    variable unit
    variable gaps
    set y $array_floor
    for {set k 0} {$k < $row} {incr k} {
        set y [expr {$y + $unit + [lindex $gaps $k]}]
    }
    return $y
}

proc arr::plate {row} {
    variable unit
    variable wide_side
    set yb [row_y $row]
    if {[lindex $wide_side $row] < 0} {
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

proc arr::side_of {column} {
    variable unit
    return [expr {[column_x $column] + $unit / 2.0 < [centre] ? -1 : 1}]
}

proc arr::bottom_net {code} {
    variable bottom_net
    return [dict get $bottom_net $code]
}

# top-plate tracks: the slice A channel between rows 2 and 3 holds L (row 2) and U (row 3);
# rows 1 and 4 each reach one track in the channel below or above them
proc arr::level {name} {
    variable unit
    variable gaps
    set base [expr {[row_y 2] + $unit}]
    set offsets {
        L {2.4 3.0}
        L_pad {2.1 3.3}
        middle {3.2 4.8}
        U {5.0 5.6}
        U_pad {4.7 5.9}
    }
    if {[dict exists $offsets $name]} {
        lassign [dict get $offsets $name] a b
        return [list [expr {$base + $a}] [expr {$base + $b}]]
    }
    set half [expr {[string match *_pad $name] ? 0.6 : 0.3}]
    if {[string match B0* $name]} {
        set y [expr {[row_y 1] - [lindex $gaps 0] / 2.0}]
    } else {
        set y [expr {[row_y 4] + $unit + [lindex $gaps 4] / 2.0}]
    }
    return [list [expr {$y - $half}] [expr {$y + $half}]]
}

proc arr::track_of_row {row} {
    return [dict get {1 B0 2 L 3 U 4 B5} $row]
}

# one MIM unit; a dummy shorts its top plate to its own plate on the wide side
proc arr::draw_unit {row column} {
    variable unit
    variable wide_side
    variable contact_side
    set code [letter $row $column]
    set xl [column_x $column]
    set xr [expr {$xl + $unit}]
    set cx [expr {$xl + $unit / 2.0}]
    set yb [row_y $row]
    set yt [expr {$yb + $unit}]
    lassign [plate $row] p1 p2
    set wide [lindex $wide_side $row]

    rect m3 [expr {$xl - 0.2}] $p1 [expr {$xr + 0.2}] $p2
    rect mimcap $xl $yb $xr $yt

    # top-plate contact toward the row's track, or on the wide side for a dummy
    set side [expr {$code eq "D" ? $wide : [lindex $contact_side $row]}]
    if {$side < 0} {
        set c1 [expr {$yb + 0.2}]
    } else {
        set c1 [expr {$yt - 0.7}]
    }
    set c2 [expr {$c1 + 0.5}]
    rect m4 [expr {$cx - 0.3}] [expr {$c1 - 0.005}] [expr {$cx + 0.3}] [expr {$c2 + 0.005}]
    rect mimcc [expr {$cx - 0.295}] $c1 [expr {$cx + 0.295}] $c2

    if {$code eq "D"} {
        if {$wide < 0} {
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
}

# metal3 that joins the dummies: the ring, and the inner dummies of rows 1 and 4 to it
proc arr::join_dummies {} {
    variable rows
    variable columns
    variable unit
    variable pitch
    # under the corridors that leave the array the bottom ring joins only at its outer edge
    set open {6 8 10 12}
    foreach row [list 0 [expr {$rows - 1}]] {
        lassign [plate $row] p1 p2
        for {set column 0} {$column < $columns - 1} {incr column} {
            set xr [expr {[column_x $column] + $unit}]
            set top [expr {$row == 0 && $column in $open ? $p1 + 0.4 : $p2}]
            rect m3 [expr {$xr + 0.2}] $p1 [expr {$xr + $pitch - $unit - 0.2}] $top
        }
    }
    foreach column [list 0 [expr {$columns - 1}]] {
        set xl [column_x $column]
        for {set row 0} {$row < $rows - 1} {incr row} {
            lassign [plate $row] - p2
            lassign [plate [expr {$row + 1}]] q1 -
            rect m3 [expr {$xl - 0.2}] $p2 [expr {$xl + $unit + 0.2}] $q1
        }
    }
    foreach {row ring} {1 0 4 5} {
        lassign [plate $row] p1 p2
        set x1 [column_x 9]
        set x2 [expr {[column_x 10] + $unit}]
        rect m3 [expr {$x1 + $unit + 0.2}] $p1 [expr {$x1 + $pitch - 0.2}] $p2
        lassign [plate $ring] r1 r2
        if {$ring < $row} {
            rect m3 [expr {$x1 + 2.5}] $r2 [expr {$x2 - 2.5}] $p1
        } else {
            rect m3 [expr {$x1 + 2.5}] $p2 [expr {$x2 - 2.5}] $r1
        }
    }
}

# top-plate strip of an active unit to its track; returns track, side and x
proc arr::top_route {row column} {
    variable unit
    variable top_net
    set code [letter $row $column]
    if {$code eq "D"} {
        return {}
    }
    set cx [expr {[column_x $column] + $unit / 2.0}]
    set yb [row_y $row]
    set track [track_of_row $row]
    lassign [level $track] t1 t2
    if {$t1 > $yb} {
        rect m4 [expr {$cx - 0.3}] [expr {$yb + $unit - 0.705}] [expr {$cx + 0.3}] $t2
    } else {
        rect m4 [expr {$cx - 0.3}] $t1 [expr {$cx + 0.3}] [expr {$yb + 0.705}]
    }
    return [list $track [side_of $column] $cx [dict get $top_net $code]]
}

# bottom-plate strap of an active unit, along its lane to the bus of its row. Going down it
# narrows to 0.5 um under the plates of other signal nets, because at full width it couples
# the two plate nets by about 2 fF a unit, which loads the outputs in hold.
proc arr::strap {row column} {
    variable unit
    variable lanes
    variable lane_width
    variable lane_of
    variable wide_side
    variable bus_of_row
    set code [letter $row $column]
    set net [bottom_net $code]
    set xl [column_x $column]
    set xr [expr {$xl + $unit}]
    set yb [row_y $row]
    set yt [expr {$yb + $unit}]
    set offset [lindex $lanes [dict get $lane_of $row]]
    if {[side_of $column] < 0} {
        set s1 [expr {$xl + $offset}]
    } else {
        set s1 [expr {$xr - $offset - $lane_width}]
    }
    set s2 [expr {$s1 + $lane_width}]

    if {[lindex $wide_side $row] < 0} {
        rect via2 [expr {$s1 + 0.1}] [expr {$yb - 0.7}] [expr {$s2 - 0.1}] [expr {$yb - 0.36}]
        set y [expr {$yb - 0.3}]
    } else {
        rect via2 [expr {$s1 + 0.1}] [expr {$yt + 0.36}] [expr {$s2 - 0.1}] [expr {$yt + 0.7}]
        set y [expr {$yt + 0.76}]
    }

    if {$code in {S T}} {
        set bus $net
    } else {
        set bus [dict get $bus_of_row $row]
    }
    lassign [bus_y $bus] b1 b2
    if {$b1 > $yt} {
        rect m2 $s1 [expr {$yt + 0.3}] $s2 $b2
        via via2 [expr {$s1 + 0.1}] [expr {$b1 + 0.1}] [expr {$s2 - 0.1}] [expr {$b2 - 0.1}]
        return [list $bus $net $s1 $s2]
    }

    set n1 [expr {($s1 + $s2) / 2.0 - 0.25}]
    for {set k [expr {$row - 1}]} {$k >= 0} {incr k -1} {
        set other [bottom_net [letter $k $column]]
        if {$other eq $net || $other eq "VSS"} continue
        lassign [plate $k] p1 p2
        rect m2 $s1 $p2 $s2 $y
        rect m2 $n1 [expr {$p1 - 0.1}] [expr {$n1 + 0.5}] [expr {$p2 + 0.1}]
        set y $p1
    }
    rect m2 $s1 $b1 $s2 $y
    via via2 [expr {$s1 + 0.1}] [expr {$b1 + 0.1}] [expr {$s2 - 0.1}] [expr {$b2 - 0.1}]
    return [list $bus $net $s1 $s2]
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

# generator geometry: stripes at pitch p about the centre, fingers h tall, gate pads
# alternating bottom and top on the nfet (L = 0.15, both ends for one finger) and all
# at the bottom on the pfet (topc 0), whose diffusion sits 0.18 um above the cell centre
proc arr::mos {kind nf h cx cy} {
    if {$kind eq "n"} {
        set p [expr {$nf == 1 ? 0.44 : 0.48}]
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
    set reach [expr {$h < 2.0 ? 0.45 : 1.0}]
    set xm [expr {$cx + $side * $ring}]
    set m1 [expr {$cy - $reach}]
    if {$h < 2.0} {
        via mcon [expr {$xm - 0.085}] [expr {$cy + 0.05}] [expr {$xm + 0.085}] [expr {$cy + $reach}]
        set v2 [expr {$cy - 0.05}]
    } else {
        via mcon [expr {$xm - 0.085}] $cy [expr {$xm + 0.085}] [expr {$cy + $reach}]
        set v2 [expr {$m1 + 0.5}]
    }
    rect m1 [expr {$xm - 0.16}] [expr {$m1 - 0.06}] [expr {$xm + 0.16}] [expr {$cy + $reach + 0.06}]
    via via1 [expr {$xm - 0.13}] $m1 [expr {$xm + 0.13}] $v2
    lassign [line_y $rail] r1 r2
    rect m2 [expr {$xm - 0.16}] $r1 [expr {$xm + 0.16}] [expr {$v2 + 0.06}]
    via via2 [expr {$xm - 0.14}] [expr {$r1 + 0.1}] [expr {$xm + 0.14}] [expr {$r2 - 0.1}]
    use $rail $xm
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
        set reach [expr {min(0.5, $h / 2.0 - 0.04)}]
        via via1 [expr {$xo - 0.13}] [expr {$cy - $reach}] [expr {$xo + 0.13}] [expr {$cy + $reach}]
        return [list $xo [expr {$cy + $reach + 0.06}]]
    }
    set pad [expr {$y1 - 0.32}]
    set xo [expr {$cx + $side * ($nf / 2.0 * $p + 0.5)}]
    set a [expr {$side < 0 ? $xo - 0.16 : $first}]
    set b [expr {$side < 0 ? $last : $xo + 0.16}]
    rect m1 $a [expr {$pad - 0.15}] $b [expr {$pad + 0.15}]
    via via1 [expr {$xo - 0.13}] [expr {$pad - 0.13}] [expr {$xo + 0.13}] [expr {$pad + 0.13}]
    return [list $xo [expr {$pad + 0.19}]]
}

# the drop goes on to the bottom edge when the line's net leaves there
proc arr::gate_to_line {device side line {leaves 0}} {
    lassign [gate $device $side] xo top
    lassign [line_y $line] r1 r2
    set bottom $r1
    if {$leaves} {
        pin $line $xo 0.36
        set bottom 0
    }
    rect m2 [expr {$xo - 0.18}] $bottom [expr {$xo + 0.18}] $top
    via via2 [expr {$xo - 0.14}] [expr {$r1 + 0.1}] [expr {$xo + 0.14}] [expr {$r2 - 0.1}]
    use $line $xo
    return $xo
}

# via1 on a source or drain stripe, which is narrower than the via
proc arr::stripe_via {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# stripe contacts in the upper or lower half of the fingers; a short device gets one
# via at the middle of its diffusion
proc arr::half_via {device x half} {
    dict with device {}
    set mid [expr {($y1 + $y2) / 2.0}]
    if {$h < 2.0} {
        stripe_via $x [expr {$mid - 0.13}] [expr {$mid + 0.13}]
        return [list [expr {$mid - 0.19}] [expr {$mid + 0.19}]]
    }
    if {$half > 0} {
        stripe_via $x [expr {$mid + 0.4}] [expr {$y2 - 0.1}]
        return [list [expr {$mid + 0.34}] [expr {$y2 - 0.04}]]
    }
    stripe_via $x [expr {$y1 + 0.1}] [expr {$mid - 0.4}]
    return [list [expr {$y1 + 0.04}] [expr {$mid - 0.34}]]
}

# records that a line is used at x, so that it is drawn across its users
proc arr::use {line x} {
    variable uses
    dict lappend uses $line $x
}

# one stripe down on its own metal2 finger to a line, or on to the bottom edge
proc arr::stripe_down {device index line {to ""}} {
    set x [lindex [dict get $device stripes] $index]
    set half [expr {[dict get $device h] < 2.0 ? 0.13 : 0.15}]
    lassign [half_via $device $x -1] v1 v2
    lassign [line_y $line] o1 o2
    if {$to eq ""} {
        set to $o1
    }
    rect m2 [expr {$x - $half}] $to [expr {$x + $half}] $v2
    via via2 [expr {$x - 0.14}] [expr {$o1 + 0.1}] [expr {$x + 0.14}] [expr {$o2 - 0.1}] 0.01
    use $line $x
    return $x
}

# one stripe up on its own finger to height y
proc arr::stripe_up {device index y} {
    set x [lindex [dict get $device stripes] $index]
    set half [expr {[dict get $device h] < 2.0 ? 0.13 : 0.15}]
    lassign [half_via $device $x 1] v1 v2
    rect m2 [expr {$x - $half}] $v1 [expr {$x + $half}] $y
    return $x
}

# the stripes of one parity joined by a metal2 bar in the lower half and taken down to a line
proc arr::stripes_to_line {device parity line} {
    dict with device {}
    set mid [expr {($y1 + $y2) / 2.0}]
    set xs {}
    set i 0
    foreach x $stripes {
        if {$i % 2 == $parity} {
            stripe_via $x [expr {$y1 + 0.1}] [expr {$mid - 0.4}]
            lappend xs $x
        }
        incr i
    }
    lassign [line_y $line] o1 o2
    set a [expr {[lindex $xs 0] - 0.13}]
    set b [expr {[lindex $xs end] + 0.13}]
    rect m2 $a $o1 $b [expr {$mid - 0.34}]
    via via2 [expr {$a + 0.1}] [expr {$o1 + 0.1}] [expr {$b - 0.1}] [expr {$o2 - 0.1}]
    use $line $a
    use $line $b
}

# flip switch half: odd stripes down to the output line, even stripes up on metal2 fingers
# above the guard ring. A bar over the whole device instead adds about 10 fF between the
# plate and the output. Slice A's bar reaches bus B directly above; slice B's fingers stop
# at a bar of their own, which reaches bus C between the straps of the array.
proc arr::flip {device output {bus ""} {above ""}} {
    dict with device {}
    if {$above eq ""} {
        set above [expr {$cy + ($kind eq "n" ? $h / 2.0 + 1.0 : $h / 2.0 + 0.85)}]
    }
    set i 0
    foreach x $stripes {
        if {$i % 2 == 0} {
            stripe_up $device $i $above
        } else {
            stripe_down $device $i $output
        }
        incr i
    }
    set left [expr {[lindex $stripes 0] - 0.15}]
    set right [expr {[lindex $stripes end] + 0.15}]
    if {$bus ne ""} {
        lassign [bus_y $bus] b1 b2
        rect m2 $left $above $right $b2
        via via2 [expr {$left + 0.1}] [expr {$b1 + 0.1}] [expr {$right - 0.1}] [expr {$b2 - 0.1}]
    }
    return [list $left $right]
}

# each stripe on its own finger down to the line of its net, alternating
proc arr::fingers_down {device nets} {
    set i 0
    foreach x [dict get $device stripes] {
        stripe_down $device $i [lindex $nets [expr {$i % 2}]]
        incr i
    }
}

proc arr::label_at {net layer x1 y1 x2 y2} {
    variable labels
    lassign $draw::transform ax bx ay by
    dict set labels $net [list $layer [expr {$ax * $x1 + $bx}] [expr {$ay * $y1 + $by}] \
        [expr {$ax * $x2 + $bx}] [expr {$ay * $y2 + $by}]]
}

# a net that leaves the section at the bottom edge, at x, on a stub of the given layer and width
proc arr::pin {net x width {layer m2}} {
    variable pins
    lappend pins [list $net $x $width $layer]
}

# vertical stub from the bottom edge up to y
proc arr::stub {net x width y {layer m2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] 0 [expr {$x + $half}] $y
    pin $net $x $width $layer
}

proc arr::stub_from_line {net x width} {
    lassign [line_y $net] r1 r2
    stub $net $x $width $r2
    via via2 [expr {$x - $width / 2.0 + 0.1}] [expr {$r1 + 0.1}] [expr {$x + $width / 2.0 - 0.1}] [expr {$r2 - 0.1}]
    use $net $x
}

# lower and upper plate bus of one pair, each swapping its nets at the centre line: the
# lower bus's left half joins the upper bus's right half on metal2, and the upper bus's
# left half joins the lower bus's right half on metal3
proc arr::bus_pair {lower upper left right} {
    set xc [centre]
    lassign [bus_y $lower] b1 b2
    lassign [bus_y $upper] a1 a2
    rect m3 $left $b1 [expr {$xc - 1.0}] $b2
    rect m3 $left $a1 [expr {$xc + 0.6}] $a2
    rect m3 [expr {$xc - 0.6}] $b1 [expr {$xc + 0.6}] $a2
    rect m3 [expr {$xc - 0.6}] $b1 $right $b2
    rect m3 [expr {$xc + 1.0}] $a1 $right $a2
    rect m2 [expr {$xc - 3.0}] $b1 [expr {$xc - 1.1}] [expr {$a1 - 0.1}]
    rect m2 [expr {$xc - 3.0}] [expr {$b2 + 0.1}] [expr {$xc + 3.0}] [expr {$a1 - 0.1}]
    rect m2 [expr {$xc + 1.1}] [expr {$b2 + 0.1}] [expr {$xc + 3.0}] $a2
    via via2 [expr {$xc - 2.9}] [expr {$b1 + 0.1}] [expr {$xc - 1.2}] [expr {$b2 - 0.1}]
    via via2 [expr {$xc + 1.2}] [expr {$a1 + 0.1}] [expr {$xc + 2.9}] [expr {$a2 - 0.1}]
}

# metal4 corridor from a track down to a metal3 line below the array, with a via array
proc arr::drop_to_line {x top line} {
    lassign [bus_y $line] y1 y2
    rect m4 [expr {$x - 0.3}] [expr {$y1 - 0.06}] [expr {$x + 0.3}] $top
    via via3 [expr {$x - 0.24}] $y1 [expr {$x + 0.24}] $y2 0.06
}

# metal5 corridor from a pad on a track down past the ring, then metal4 to a line
proc arr::bridge_to_line {x track line} {
    lassign [level ${track}_pad] p1 p2
    set landing [expr {[row_y 0] - 1.4}]
    rect m4 [expr {$x - 0.6}] $p1 [expr {$x + 0.6}] $p2
    via via4 [expr {$x - 0.6}] $p1 [expr {$x + 0.6}] $p2 {0.0 0.2}
    rect m5 [expr {$x - 0.8}] [expr {$landing - 0.8}] [expr {$x + 0.8}] [expr {$p2 + 0.2}]
    rect m4 [expr {$x - 0.6}] [expr {$landing - 0.6}] [expr {$x + 0.6}] [expr {$landing + 0.6}]
    via via4 [expr {$x - 0.6}] [expr {$landing - 0.6}] [expr {$x + 0.6}] [expr {$landing + 0.6}] {0.0 0.2}
    drop_to_line $x $landing $line
}

proc draw_array {x0 y0} {
    set saved_snap [snap]
    snap internal
    units microns
    set draw::transform [list 1 $x0 1 $y0]
    arr::setup
    set arr::pins {}
    set arr::labels [dict create]
    set arr::uses [dict create]
    foreach name {track_net reach inner extent near bus_reach local device_end} {
        set $name [dict create]
    }

    set xc [arr::centre]
    set width [expr {2 * $xc}]
    lassign [arr::plate [expr {$arr::rows - 1}]] - height

    # capacitor units, their top-plate strips and their straps
    set landings {}
    set straps {}
    for {set row 0} {$row < $arr::rows} {incr row} {
        for {set column 0} {$column < $arr::columns} {incr column} {
            arr::draw_unit $row $column
            if {[arr::in_ring $row $column] || [arr::letter $row $column] eq "D"} continue
            lappend landings [arr::top_route $row $column]
            lappend straps [arr::strap $row $column]
        }
    }
    arr::join_dummies

    # top-plate tracks, each half of each track from its outer landing to the centre side
    set corridor 8.6
    foreach landing $landings {
        lassign $landing track side x net
        set key $track,$side
        if {[dict exists $track_net $key] && [dict get $track_net $key] ne $net} {
            error "draw_array: $net meets [dict get $track_net $key] on track $key"
        }
        dict set track_net $key $net
        dict lappend reach $key [expr {abs($x - $xc) + 0.3}]
        dict lappend inner $key [expr {abs($x - $xc) - 0.3}]
    }
    dict for {key values} $reach {
        lassign [split $key ,] track side
        set far [tcl::mathfunc::max {*}$values]
        if {$track in {L U}} {
            set far [expr {max($far, $corridor + 0.3)}]
        }
        dict set extent $key [expr {$xc + $side * $far}]
        dict set near $key [expr {$xc + $side * [tcl::mathfunc::min {*}[dict get $inner $key]]}]
    }

    # slice A: XP and XN swap tracks at the centre line, XP on metal4 and XN over it on metal5
    lassign [arr::level L] l1 l2
    lassign [arr::level U] u1 u2
    lassign [arr::level middle] m1 m2
    draw::rect m4 [dict get $extent L,-1] $l1 [expr {$xc - 0.4}] $l2
    draw::rect m4 [dict get $extent U,-1] $u1 [expr {$xc - 2.0}] $u2
    draw::rect m4 $xc $l1 [dict get $extent L,1] $l2
    draw::rect m4 [expr {$xc - 1.6}] $u1 [dict get $extent U,1] $u2
    lassign [arr::level L_pad] lp1 lp2
    lassign [arr::level U_pad] up1 up2
    draw::rect m4 [expr {$xc - 1.6}] $l1 [expr {$xc - 0.4}] $u2
    draw::via via4 [expr {$xc - 3.2}] $up1 [expr {$xc - 2.0}] $up2
    draw::via via4 $xc $lp1 [expr {$xc + 1.2}] $lp2
    draw::rect m5 [expr {$xc - 3.4}] $m1 [expr {$xc - 1.8}] [expr {$up2 + 0.2}]
    draw::rect m5 [expr {$xc - 3.4}] $m1 [expr {$xc + 1.4}] $m2
    draw::rect m5 [expr {$xc - 0.2}] [expr {$lp1 - 0.2}] [expr {$xc + 1.4}] $m2

    # slice B: one track a half in each outer channel
    foreach track {B0 B5} {
        lassign [arr::level $track] t1 t2
        foreach side {-1 1} {
            draw::rect m4 [dict get $extent $track,$side] $t1 [dict get $near $track,$side] $t2
        }
    }

    # plate buses below the array, and above it for the top row of slice B, which reaches its
    # flip switches through metal4 runs down both sides of the array. The top buses swap
    # their halves at the centre line, so that each side run carries the plate of its own side.
    set left [expr {$arr::margin - 0.2}]
    set right [expr {$width - $left}]
    set run [expr {$left - 2.5}]
    arr::bus_pair B A $left $right
    arr::bus_pair E F [expr {$run - 1.5}] [expr {$width - $run + 1.5}]
    lassign [arr::bus_y C] c1 c2
    draw::rect m3 [expr {$run - 1.5}] $c1 [expr {$xc - 0.6}] $c2
    draw::rect m3 [expr {$xc + 0.6}] $c1 [expr {$width - $run + 1.5}] $c2
    foreach strap $straps {
        lassign $strap bus net s1 s2
        if {$bus in {TP TN}} {
            dict lappend bus_reach $bus $s1 $s2
        }
    }
    foreach bus {TP TN} {
        lassign [arr::bus_y $bus] y1 y2
        set xs [dict get $bus_reach $bus]
        set a [tcl::mathfunc::min {*}$xs]
        set b [tcl::mathfunc::max {*}$xs]
        draw::rect m3 $a $y1 $b $y2
        arr::label_at $bus m3 $a $y1 [expr {$a + 0.6}] $y2
    }
    foreach {net bus x} [list SP B [expr {$left + 0.2}] SN B [expr {$right - 0.8}] \
            SPB C [expr {$run - 1.3}] SNB C [expr {$width - $run + 0.7}]] {
        lassign [arr::bus_y $bus] y1 y2
        arr::label_at $net m3 $x $y1 [expr {$x + 0.6}] $y2
    }

    # islands of slice B: lines below the ring, fed by the outer channels, metal4 from the
    # channel below the array and metal5 over the array from the channel above it
    lassign [arr::level B0] - b0
    foreach {net drop bridge} {XPB 6 11 XNB 12 7} {
        lassign [arr::bus_y $net] y1 y2
        set a [arr::gap_x $drop]
        set b [arr::gap_x $bridge]
        draw::rect m3 [expr {min($a, $b) - 0.4}] $y1 [expr {max($a, $b) + 0.4}] $y2
        arr::drop_to_line $a $b0 $net
        arr::bridge_to_line $b B5 $net
    }

    # device cells
    arr::make_cell arr_flip_n sky130_fd_pr__nfet_01v8_lvt {w 6 l 0.15 nf 14}
    arr::make_cell arr_flip_p sky130_fd_pr__pfet_01v8_lvt {w 5 l 0.35 nf 34 topc 0}
    arr::make_cell arr_flipb_n sky130_fd_pr__nfet_01v8_lvt {w 6 l 0.15 nf 8}
    arr::make_cell arr_flipb_p sky130_fd_pr__pfet_01v8_lvt {w 5 l 0.35 nf 20 topc 0}
    arr::make_cell arr_reset_n sky130_fd_pr__nfet_01v8_lvt {w 5 l 0.15 nf 2}
    arr::make_cell arr_reset_p sky130_fd_pr__pfet_01v8_lvt {w 5 l 0.35 nf 4 topc 0}
    arr::make_cell arr_early_n sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 2}
    arr::make_cell arr_range_n sky130_fd_pr__nfet_01v8_lvt {w 6 l 0.15 nf 2}
    arr::make_cell arr_park_n sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1}
    arr::make_cell arr_parkb_n sky130_fd_pr__nfet_01v8_lvt {w 1 l 0.15 nf 1}
    arr::make_cell arr_parkb_p sky130_fd_pr__pfet_01v8_lvt {w 1 l 0.35 nf 1 topc 0}
    arr::make_cell arr_short_n sky130_fd_pr__nfet_01v8_lvt {w 0.42 l 0.15 nf 1}
    arr::make_cell arr_short_p sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 0.35 nf 1 topc 0}

    # device row: distances of the centres from the centre line, the same on both halves.
    # The island of slice B comes down in the column gap next to the XNB or XPB bridge.
    set d [dict create reset_n 1.615 reset_p 2.415 early 10.515 range 14.015 island 17.2 \
        park 19.055 load_n 22.295 load_p 23.095 short_n 26.865 short_p 30.045 \
        flip_n 35.995 flip_p 52.875 parkb_n 66.245 parkb_p 69.425 flipb_n 73.935 flipb_p 84.895]
    set bar [expr {$arr::device_floor + $arr::device_height + 0.1}]
    foreach {side node island output load suffix} {
        -1 XP XPB OUTP LOADP p
        1 XN XNB OUTN LOADN n
    } {
        set at [dict map {name value} $d {expr {$xc + $side * $value}}]
        set out [expr {-$side}]
        set first [expr {$side < 0 ? 1 : 0}]
        set second [expr {1 - $first}]

        # summing node to VCMI, and the range switch to the island of slice B; both drains
        # on one metal2 bar to the summing node's stub and corridor
        set x [dict get $at early]
        set cy [arr::place arr_early_n arr_x${suffix}1e $x]
        set e [arr::mos n 2 5.0 $x $cy]
        arr::gate_to_line $e $side P1E
        arr::tap $e $out VSS
        arr::stripes_to_line $e 0 VCMI
        set y1 [expr {$cy + 1.3}]
        set y2 [expr {$cy + 1.9}]

        set x [dict get $at range]
        set cy [arr::place arr_range_n arr_xrange${suffix} $x]
        set r [arr::mos n 2 6.0 $x $cy]
        arr::gate_to_line $r $side R12L
        arr::tap $r $out VSS
        arr::stripes_to_line $r 0 LOCAL

        set xk [expr {$xc + $side * $corridor}]
        foreach device [list $e $r] {
            arr::stripe_via [lindex [dict get $device stripes] 1] [expr {$y1 + 0.05}] [expr {$y2 - 0.05}]
        }
        draw::rect m2 [expr {[lindex [dict get $r stripes] 1] + $side * 0.15}] $y1 $xk $y2
        arr::stub $node $xk 0.3 $y1
        draw::via via2 [expr {$xk - 0.24}] [expr {$y1 + 0.05}] [expr {$xk + 0.24}] [expr {$y2 - 0.05}]
        draw::rect m3 [expr {$xk - 0.3}] $y1 [expr {$xk + 0.3}] [expr {$y2 + 1.0}]
        draw::via via3 [expr {$xk - 0.24}] [expr {$y2 + 0.1}] [expr {$xk + 0.24}] [expr {$y2 + 0.9}]
        draw::rect m4 [expr {$xk - 0.3}] [expr {$y2 + 0.04}] [expr {$xk + 0.3}] [expr {$y2 + 0.96}]
        draw::rect m4 [expr {$xk - 0.15}] [expr {$y2 + 0.9}] [expr {$xk + 0.15}] $l2

        # island of slice B: down from its line above the buses to the local line, parked at VCMI
        set x [dict get $at island]
        lassign [arr::bus_y $island] i1 i2
        lassign [arr::line_y LOCAL] o1 o2
        draw::rect m2 [expr {$x - 0.3}] $o1 [expr {$x + 0.3}] $i2
        draw::via via2 [expr {$x - 0.2}] [expr {$i1 + 0.1}] [expr {$x + 0.2}] [expr {$i2 - 0.1}]
        draw::via via2 [expr {$x - 0.2}] [expr {$o1 + 0.1}] [expr {$x + 0.2}] [expr {$o2 - 0.1}]
        dict lappend local $island [expr {[lindex [dict get $r stripes] 0] - 0.13}] \
            [expr {[lindex [dict get $r stripes] 2] + 0.13}] $x

        set x [dict get $at park]
        set cy [arr::place arr_park_n arr_xpark${suffix} $x]
        set k [arr::mos n 1 1.0 $x $cy]
        arr::gate_to_line $k $side R12LB
        arr::tap $k $out VSS
        dict lappend local $island [arr::stripe_down $k $first LOCAL]
        arr::stripe_down $k $second VCMI

        # shorts of the 12-bit load across each half, on in the 10-bit range; the load's
        # half leaves for the channel on the first one's finger
        set x [dict get $at short_n]
        set cy [arr::place arr_short_n arr_xshort${suffix}n $x]
        set s [arr::mos n 1 0.42 $x $cy]
        arr::gate_to_line $s $side R12LB
        arr::tap $s $out VSS
        arr::pin $load [arr::stripe_down $s $first $load 0] 0.26
        arr::stripe_down $s $second $output

        set x [dict get $at short_p]
        set cy [arr::place arr_short_p arr_xshort${suffix}p $x]
        set s [arr::mos p 1 0.42 $x $cy]
        arr::gate_to_line $s $side R12L
        arr::tap $s $out VDD
        arr::stripe_down $s $first $load
        arr::stripe_down $s $second $output

        # flip switches of slice A on bus B; the output leaves on wide metal4 under the NMOS half
        set x [dict get $at flip_n]
        set cy [arr::place arr_flip_n arr_xfl${suffix}n $x]
        set n [arr::mos n 14 6.0 $x $cy]
        arr::flip $n $output B
        arr::gate_to_line $n $side P2 [expr {$side < 0}]
        arr::tap $n $out VSS
        lassign [arr::line_y $output] o1 o2
        arr::stub $output $x 2.0 $o2 m4
        draw::via via3 [expr {$x - 0.9}] [expr {$o1 + 0.1}] [expr {$x + 0.9}] [expr {$o2 - 0.1}] 0.06

        set x [dict get $at flip_p]
        set cy [arr::place arr_flip_p arr_xfl${suffix}p $x]
        set p [arr::mos p 34 5.0 $x $cy]
        arr::flip $p $output B
        arr::gate_to_line $p $side P2B [expr {$side > 0}]
        arr::tap $p $out VDD

        # park switches of the input plate of slice B, to VCMO, which leaves on the NMOS finger
        set x [dict get $at parkb_n]
        set cy [arr::place arr_parkb_n arr_xpark${suffix}bn $x]
        set k [arr::mos n 1 1.0 $x $cy]
        arr::gate_to_line $k $side R12LB
        arr::tap $k $out VSS
        set plate_x [list [arr::stripe_up $k $first $bar]]
        set xv [arr::stripe_down $k $second LOCAL 0]
        arr::pin VCMO $xv 0.26

        set x [dict get $at parkb_p]
        set cy [arr::place arr_parkb_p arr_xpark${suffix}bp $x]
        set k [arr::mos p 1 1.0 $x $cy]
        arr::gate_to_line $k $side R12L
        arr::tap $k $out VDD
        lappend plate_x [arr::stripe_up $k $first $bar]
        dict set local VCMO$side [list $xv [arr::stripe_down $k $second LOCAL]]

        # flip switches of slice B
        set x [dict get $at flipb_n]
        set cy [arr::place arr_flipb_n arr_xfl${suffix}bn $x]
        set n [arr::mos n 8 6.0 $x $cy]
        lappend plate_x {*}[arr::flip $n $output "" $bar]
        arr::gate_to_line $n $side P2R
        arr::tap $n $out VSS

        set x [dict get $at flipb_p]
        set cy [arr::place arr_flipb_p arr_xfl${suffix}bp $x]
        set p [arr::mos p 20 5.0 $x $cy]
        lappend plate_x {*}[arr::flip $p $output "" $bar]
        arr::gate_to_line $p $side P2RB
        arr::tap $p $out VDD
        dict set device_end $side [expr {$x + $side * 7.3}]

        # slice B's plate bar, doubled on metal3 and reached by the side run from the buses
        # of both rows
        set a [expr {[tcl::mathfunc::min {*}$plate_x] - 0.15}]
        set b [expr {[tcl::mathfunc::max {*}$plate_x] + 0.15}]
        draw::rect m2 $a $bar $b [expr {$bar + 0.9}]
        draw::rect m3 $a $bar $b [expr {$bar + 0.9}]
        draw::via via2 [expr {$a + 0.1}] [expr {$bar + 0.1}] [expr {$b - 0.1}] [expr {$bar + 0.8}] 0.0
        set xs [expr {$side < 0 ? $run : $width - $run}]
        lassign [arr::bus_y F] f1 f2
        draw::rect m4 [expr {$xs - 1.5}] [expr {$bar - 1.1}] [expr {$xs + 1.5}] $f2
        foreach bus {C F} {
            lassign [arr::bus_y $bus] y1 y2
            draw::via via3 [expr {$xs - 1.35}] [expr {$y1 + 0.1}] [expr {$xs + 1.35}] [expr {$y2 - 0.1}] 0.06
        }
        draw::rect m3 [expr {$xs - 1.5}] [expr {$bar - 1.1}] [expr {$xs + 1.5}] $bar
        draw::via via3 [expr {$xs - 1.35}] [expr {$bar - 1.0}] [expr {$xs + 1.35}] [expr {$bar + 0.8}] 0.0
    }

    # output reset and the 12-bit load's joining switch, between the halves
    set x [expr {$xc - [dict get $d reset_n]}]
    set cy [arr::place arr_reset_n arr_xrstn $x]
    set n [arr::mos n 2 5.0 $x $cy]
    arr::fingers_down $n {OUTP OUTN}
    lassign [arr::gate $n -1] xo top
    arr::stub P1 $xo 0.36 $top
    arr::tap $n 1 VSS

    set x [expr {$xc + [dict get $d reset_p]}]
    set cy [arr::place arr_reset_p arr_xrstp $x]
    set p [arr::mos p 4 5.0 $x $cy]
    arr::fingers_down $p {OUTP OUTN}
    lassign [arr::gate $p 1] xo top
    arr::stub P1B $xo 0.36 $top
    arr::tap $p -1 VDD

    set x [expr {$xc - [dict get $d load_n]}]
    set cy [arr::place arr_reset_n arr_xloadn $x]
    set n [arr::mos n 2 5.0 $x $cy]
    arr::fingers_down $n {LOADP LOADN}
    arr::gate_to_line $n -1 R12L
    arr::tap $n 1 VSS

    set x [expr {$xc + [dict get $d load_p]}]
    set cy [arr::place arr_reset_p arr_xloadp $x]
    set p [arr::mos p 4 5.0 $x $cy]
    arr::fingers_down $p {LOADP LOADN}
    arr::gate_to_line $p 1 R12LB
    arr::tap $p -1 VDD

    # supplies beyond the device row: VDD leaves on the left, VSS on the right, and the VSS
    # bus reaches the rail at both ends
    set far_left [expr {[dict get $device_end -1] - 0.5}]
    set far_right [expr {[dict get $device_end 1] + 0.5}]
    arr::stub_from_line VDD [expr {$far_left - 1.7}] 2.4
    arr::stub_from_line VSS [expr {$far_right + 1.7}] 2.4
    lassign [arr::bus_y VSS] v1 v2
    lassign [arr::plate 0] ring_bottom -
    lassign [arr::line_y VSS] r1 r2
    draw::rect m3 [expr {$far_left - 5.5}] $v1 [expr {$far_right + 5.5}] $v2
    foreach column {0 19} {
        set xl [arr::column_x $column]
        draw::rect m3 [expr {$xl - 0.2}] $v1 [expr {$xl + 7.2}] $ring_bottom
    }
    foreach x [list [expr {$far_left - 4.5}] [expr {$far_right + 4.5}]] {
        draw::rect m2 [expr {$x - 1.0}] $r1 [expr {$x + 1.0}] $v2
        draw::via via2 [expr {$x - 0.9}] [expr {$v1 + 0.1}] [expr {$x + 0.9}] [expr {$v2 - 0.1}]
        draw::via via2 [expr {$x - 0.9}] [expr {$r1 + 0.1}] [expr {$x + 0.9}] [expr {$r2 - 0.1}]
        arr::use VSS $x
    }
    arr::use VDD [expr {$far_left - 3.0}]

    # lines across their users
    dict for {line xs} $arr::uses {
        if {$line eq "LOCAL"} continue
        set a [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
        set b [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
        lassign [arr::line_y $line] r1 r2
        draw::rect m3 $a $r1 $b $r2
        if {$line in {P1E VCMI P2R P2RB R12L R12LB}} {
            arr::label_at $line m3 $a $r1 [expr {$a + 0.6}] $r2
        }
    }
    lassign [arr::line_y LOCAL] r1 r2
    dict for {net xs} $local {
        set a [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set b [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        draw::rect m3 $a $r1 $b $r2
    }

    set pins {}
    foreach pin $arr::pins {
        lassign $pin net x w layer
        lappend pins [list $net [draw::grid [expr {$x0 + $x}]] $w $layer]
    }
    set draw::transform {1 0 1 0}
    snap $saved_snap
    units microns
    return [dict create width [draw::grid $width] height [draw::grid $height] pins $pins \
        labels $arr::labels]
}
