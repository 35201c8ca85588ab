# lerhold_core: array above, amplifier below, one met3 track a net in the channel between them.
# Run from build/layout (make layout).

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here array.tcl]
source [file join $here amplifier.tcl]
source [file join $here load.tcl]

load lerhold_core
units microns
snap internal

# channel tracks for the nets that both sections carry, array side first; supplies wide.
# XP and XN sit next to the amplifier, behind VSS from the outputs and clocks. LOADP and
# LOADN share one track, split at the centre line, between the outputs.
set tracks {P1 P1B P2 P2B VCMO VDD OUTP LOAD OUTN VSS XP XN}
set track_of {LOADP LOAD LOADN LOAD}
set gap 2.0
set pitch 1.6
set narrow 0.8
set wide 3.0

# the outputs are narrow tracks, widened between the array's stub and the amplifier's
proc track_width {net} {
    if {$net in {VDD VSS}} {
        return $::wide
    }
    if {$net in {OUTP OUTN}} {
        return 2.0
    }
    return $::narrow
}

proc track {net} {
    return [expr {[dict exists $::track_of $net] ? [dict get $::track_of $net] : $net}]
}

# amplifier at the origin, hanging below y = 0
set amplifier [draw_amplifier 0 0]
set amp_pins [dict get $amplifier pins]

# track centres, from y = gap up
set y $gap
foreach net [lreverse $tracks] {
    set width [track_width $net]
    set y [expr {$y + $width / 2.0}]
    dict set track_y $net $y
    set y [expr {$y + $width / 2.0 + $pitch - $narrow}]
}
foreach {net level} $track_of {
    dict set track_y $net [dict get $track_y $level]
}
set channel_top [expr {$y + $gap}]

# array above the channel, centred over the amplifier
set array [draw_array 0 $channel_top]
set shift [expr {round(([dict get $amplifier width] - [dict get $array width]) / 2.0 * 200) / 200.0}]
if {$shift != 0} {
    box values -1000 [expr {$channel_top - 0.001}] 3000 3000
    select area
    move e ${shift}um
    select clear
}
set array_pins {}
foreach pin [dict get $array pins] {
    lassign $pin net x w layer
    lappend array_pins [list $net [expr {$x + $shift}] $w $layer]
}
set array_labels [dict create]
dict for {net box} [dict get $array labels] {
    lassign $box layer x1 y1 x2 y2
    dict set array_labels $net [list $layer [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2]
}

# stubs to the tracks: array side straight down on metal2, the outputs on wide metal4 with a
# via array; amplifier side up on metal4
set span [dict create]
foreach pin $array_pins {
    lassign $pin net x w layer
    set ty [dict get $track_y $net]
    if {$layer eq "m4"} {
        set half [expr {$w / 2.0}]
        draw::rect metal4 [expr {$x - $half}] [expr {$ty - 0.96}] [expr {$x + $half}] $channel_top
        draw::via via3 [expr {$x - $half + 0.1}] [expr {$ty - 0.9}] [expr {$x + $half - 0.1}] [expr {$ty + 0.9}]
    } else {
        set half [expr {max($w, [track_width [track $net]]) / 2.0}]
        draw::rect metal2 [expr {$x - $half}] [expr {$ty - 0.4}] [expr {$x + $half}] $channel_top
        draw::via_at via2 $x $ty 0.2
    }
    dict lappend span $net $x
}
dict for {net x} $amp_pins {
    if {$net ni $tracks} continue
    set ty [dict get $track_y $net]
    if {$net in {OUTP OUTN}} {
        # the output reaches the riser through a pad at the amplifier's top edge
        draw::rect metal3 [expr {$x - 1.0}] -2.3 [expr {$x + 1.0}] 0.9
        draw::via via3 [expr {$x - 0.9}] -2.2 [expr {$x + 0.9}] 0.8
        draw::rect metal4 [expr {$x - 1.0}] -2.3 [expr {$x + 1.0}] [expr {$ty + 0.96}]
        draw::via via3 [expr {$x - 0.9}] [expr {$ty - 0.9}] [expr {$x + 0.9}] [expr {$ty + 0.9}]
        dict lappend span $net $x
        continue
    }
    set half [expr {[track_width $net] / 2.0}]
    draw::rect metal2 [expr {$x - $half}] 0 [expr {$x + $half}] 0.6
    draw::via_at via2 $x 0.4 0.2
    draw::rect metal3 [expr {$x - $half}] 0 [expr {$x + $half}] 0.9
    draw::via_at via3 $x 0.45 0.25
    draw::rect metal4 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$ty + 0.4}]
    draw::via_at via3 $x $ty 0.25
    dict lappend span $net $x
}

# hold load beside the amplifier, on the output tracks extended to both ends. Either output
# then crosses the far summing node's array stub once, so XP and XN see the outputs alike.
# The 12-bit range's load stands outside it, on the outputs and the load's halves.
set xc [expr {[dict get $amplifier width] / 2.0}]
set load [draw_load $xc [expr {$xc + 0.4}] 0.0 $track_y]
set range_load [draw_range_load $xc [list [expr {$xc + 11.0}] [expr {$xc + 21.6}] [expr {$xc + 32.2}] [expr {$xc + 42.8}]] 0.0 6 $track_y]
foreach buses [list $load $range_load] {
    dict for {net xs} $buses {
        foreach x $xs {
            draw::via_at via3 $x [dict get $track_y $net] 0.25
            dict lappend span $net $x
        }
    }
}

# tracks across their stubs; the outputs widened between the array's stub and the amplifier's
dict for {net xs} $span {
    set half [expr {[track_width [track $net]] / 2.0}]
    if {$net in {OUTP OUTN}} {
        set a [dict get $amp_pins $net]
        foreach pin $array_pins {
            if {[lindex $pin 0] eq $net} {
                set b [lindex $pin 1]
            }
        }
        set ty [dict get $track_y $net]
        draw::rect metal3 [expr {min($a, $b) - 1.0}] [expr {$ty - 1.0}] [expr {max($a, $b) + 1.0}] [expr {$ty + 1.0}]
        set half [expr {$narrow / 2.0}]
    }
    set ty [dict get $track_y $net]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]
    draw::rect metal3 $left [expr {$ty - $half}] $right [expr {$ty + $half}]
    dict set track_left $net $left
}

# R12L straight down on metal4 from the array's line to the range kick's plate, left of the
# outputs' array stubs and clear of the summing nodes' tracks
set x [dict get $amplifier kick]
lassign [arr::line_y R12L] r1 r2
set ry [expr {$channel_top + ($r1 + $r2) / 2.0}]
draw::via_at via3 $x -0.4 0.2
draw::rect metal4 [expr {$x - 0.3}] -0.7 [expr {$x + 0.3}] [expr {$ry + 0.3}]
draw::via_at via3 $x $ry 0.2

# ports: on the tracks at their left ends, on the array's buses and lines, or on the
# amplifier's stubs at its top edge
set index 0
foreach net {VDD VSS SP SN SPB SNB TP TN XP XN OUTP OUTN VBP VBPC VBNC VBN VCMO VCMI P1E P1EB
        P1 P1B P2 P2B P2R P2RB R12L R12LB} {
    incr index
    if {$net in $tracks} {
        set half [expr {$net in {OUTP OUTN} ? $narrow / 2.0 : [track_width $net] / 2.0}]
        set ty [dict get $track_y $net]
        set left [dict get $track_left $net]
        box values $left [expr {$ty - $half}] [expr {$left + 0.6}] [expr {$ty + $half}]
        label $net c metal3
    } elseif {[dict exists $array_labels $net]} {
        lassign [dict get $array_labels $net] layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        label $net c [dict get {m2 metal2 m3 metal3} $layer]
    } elseif {[dict exists $amp_pins $net]} {
        set x [dict get $amp_pins $net]
        box values [expr {$x - 0.3}] -0.6 [expr {$x + 0.3}] 0
        label $net c metal2
    } else {
        # P1EB has no device in the core; its port is a lone pad at the channel's left end
        draw::rect metal2 -4.0 $gap -3.4 [expr {$gap + 2.0}]
        box values -4.0 $gap -3.4 [expr {$gap + 2.0}]
        label $net c metal2
    }
    port make $index
}

writeall force lerhold_core {*}[cellname list children lerhold_core]
gds write lerhold_core.gds
quit -noprompt
