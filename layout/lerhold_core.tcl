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
# XP and XN sit next to the amplifier, behind VSS from the outputs and clocks.
set tracks {P1 P1B P2 P2B VDD OUTP OUTN VSS XP XN}
set gap 2.0
set pitch 1.6
set narrow 0.8
set wide 3.0

proc track_width {net} {
    expr {$net in {VDD VSS} ? $::wide : $::narrow}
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
set array_pins [dict create]
dict for {net x} [dict get $array pins] {
    dict set array_pins $net [expr {$x + $shift}]
}

# stubs to the tracks: array side on metal2 straight down, amplifier side up on metal4
set span [dict create]
dict for {net x} $array_pins {
    if {$net ni $tracks} continue
    set half [expr {[track_width $net] / 2.0}]
    set ty [dict get $track_y $net]
    draw::rect metal2 [expr {$x - $half}] [expr {$ty - 0.4}] [expr {$x + $half}] $channel_top
    draw::via_at via2 $x $ty 0.2
    dict lappend span $net $x
}
dict for {net x} $amp_pins {
    if {$net ni $tracks} continue
    set half [expr {[track_width $net] / 2.0}]
    set ty [dict get $track_y $net]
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
set xc [expr {[dict get $amplifier width] / 2.0}]
set load [draw_load $xc [expr {$xc + 0.4}] 0.0 $track_y]
dict for {net xs} $load {
    foreach x $xs {
        draw::via_at via3 $x [dict get $track_y $net] 0.25
        dict lappend span $net $x
    }
}

# ports: on the tracks at their left ends, else on the stub where it meets the channel
set index 0
foreach net {VDD VSS SP SN TP TN XP XN OUTP OUTN VBP VBPC VBNC VBN VCMO VCMI P1E P1EB P1 P1B P2 P2B} {
    incr index
    if {$net in $tracks} {
        set half [expr {[track_width $net] / 2.0}]
        set ty [dict get $track_y $net]
        set xs [dict get $span $net]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]
        draw::rect metal3 $left [expr {$ty - $half}] $right [expr {$ty + $half}]
        box values $left [expr {$ty - $half}] [expr {$left + 0.6}] [expr {$ty + $half}]
        label $net c metal3
    } elseif {[dict exists $array_pins $net]} {
        set x [dict get $array_pins $net]
        box values [expr {$x - 0.3}] $channel_top [expr {$x + 0.3}] [expr {$channel_top + 0.6}]
        label $net c metal2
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
