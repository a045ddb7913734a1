# Dart-Stretch drawn core

namespace eval dart {
    variable devices [dict create]
    variable ports {}
    variable labelled {}
    variable layers {li m1 m2 m3 m4}
    variable widths [dict create li 0.17 m1 0.23 m2 0.28 m3 0.4 m4 0.4]
}

# Grid
proc dart::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc dart::area {x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

# Rectangle
proc dart::rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Rectangle of a given size around a centre
proc dart::pad {layer x y width height} {
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

# Straight wire on its centre line, ends extended by half its width
proc dart::wire {layer x1 y1 x2 y2 {width {}}} {
    variable widths
    if {$width eq {}} {set width [dict get $widths $layer]}
    set h [expr {$width / 2.0}]
    if {$x1 != $x2 && $y1 != $y2} {
        error "wire on $layer from ($x1, $y1) to ($x2, $y2) is not straight"
    }
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Chain of straight wires through the points x1 y1 x2 y2 ...
proc dart::path {layer points {width {}}} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq {}} break
        wire $layer $x1 $y1 $x2 $y2 $width
    }
}

# Via stack between two metals, with a landing pad on each
# The pads of li and m1 are longer along dir (v or h), so that a via on a
# contact column of a 0.15 um device keeps its distance to the next column.
proc dart::via {x y from to {dir v}} {
    variable layers
    set cuts {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    set pads [dict create li {0.17 0.25} m1 {0.26 0.36} m2 {0.28 0.38} \
        m3 {0.5 0.5} m4 {0.5 0.5}]
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    if {$first < 0 || $last < 0 || $first >= $last} {
        error "no via from $from to $to"
    }
    for {set i $first} {$i < $last} {incr i} {
        set size [lindex $cuts [expr {2 * $i + 1}]]
        pad [lindex $cuts [expr {2 * $i}]] $x $y $size $size
    }
    for {set i $first} {$i <= $last} {incr i} {
        set layer [lindex $layers $i]
        lassign [dict get $pads $layer] across along
        if {$dir eq "v"} {
            pad $layer $x $y $across $along
        } else {
            pad $layer $x $y $along $across
        }
    }
}

# Tap strip on its centre line: p+ to the substrate or n+ to an n-well
proc dart::tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    set h 0.085
    set left [expr {min($x1, $x2) - $h}]
    set right [expr {max($x1, $x2) + $h}]
    set bottom [expr {min($y1, $y2) - $h}]
    set top [expr {max($y1, $y2) + $h}]
    rect $diffusion [expr {$left - 0.12}] [expr {$bottom - 0.12}] \
        [expr {$right + 0.12}] [expr {$top + 0.12}]
    rect $contact $left $bottom $right $top
    rect li [expr {$left - 0.08}] [expr {$bottom - 0.08}] \
        [expr {$right + 0.08}] [expr {$top + 0.08}]
    rect mcon $left $bottom $right $top
    if {$x1 == $x2} {
        rect m1 [expr {$left - 0.03}] [expr {$bottom - 0.06}] \
            [expr {$right + 0.03}] [expr {$top + 0.06}]
    } else {
        rect m1 [expr {$left - 0.06}] [expr {$bottom - 0.03}] \
            [expr {$right + 0.06}] [expr {$top + 0.03}]
    }
}

# N-well
proc dart::well {x1 y1 x2 y2} {
    rect nwell $x1 $y1 $x2 $y2
}

# Port label on metal, numbered as on the .subckt line
# A patch of the layer goes under the label, because Magic labels only the
# block's own paint, not that of a device cell below it.
proc dart::port_label {net layer x y} {
    variable ports
    variable labelled
    variable widths
    set index [lsearch -exact $ports $net]
    if {$index < 0} {
        error "$net is no port of this block"
    }
    set size [expr {[dict get $widths $layer] - 0.08}]
    pad $layer $x $y $size $size
    area $x $y $x $y
    label $net c $layer
    port make [expr {$index + 1}]
    if {$net in {VDD VSS}} {
        port use [expr {$net eq "VDD" ? "power" : "ground"}]
        port class inout
    }
    lappend labelled $net
}

# Device from the kit's generator, its own origin placed at (x, y)
# Transistors get gate contacts above and below the channel, on li only.
# With one contact the generator moves the channel off the origin; an unused
# contact with its own m1 is under m1's minimum area.
# orient is 0 or h (mirrored left to right, drains on the right).
proc dart::device {name model x y {parameters {}} {orient 0}} {
    variable devices
    set kind [lindex [split $model _] 0]
    if {$kind in {nfet pfet}} {
        set parameters [dict merge {guard 0 nf 1 topc 1 botc 1 viagate 0} $parameters]
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$parameters
    set cell [instance list celldef $name]
    if {$cell eq {}} {
        error "the generator drew no $model for $name"
    }
    select cell $name
    delete
    if {$orient eq "h"} {
        getcell $cell h child 0 0 parent [snap $x]um [snap $y]um
    } elseif {$orient eq "0"} {
        getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    } else {
        error "$name: orientation $orient is neither 0 nor h"
    }
    identify $name
    select clear
    dict set devices $name [dict merge $parameters \
        [dict create kind $kind model $model x $x y $y mirror [expr {$orient eq "h"}]]]
}

proc dart::get {name key} {
    variable devices
    return [dict get $devices $name $key]
}

# Centre x of contact column j (0 to nf) of a transistor
# Drains are on the even columns, sources on the odd ones.
proc dart::column {name j} {
    set nf [get $name nf]
    set l [get $name l]
    set half [expr {($nf > 1 && $l < 0.185) ? 0.0925 : $l / 2.0}]
    set pitch [expr {2 * $half + 0.29}]
    set offset [expr {($j - $nf / 2.0) * $pitch}]
    if {[get $name mirror]} {set offset [expr {-$offset}]}
    return [snap [expr {[get $name x] + $offset}]]
}

# Generator geometry of a high-po resistor, by width: bar pitch, end contact
# below the bar's end, guard ring outside the outer bar, and the end contact
# beyond a straight bar (measured on the generator's output)
proc dart::resistor {name} {
    set geometry {
        res_high_po_0p35 {0.83 -1.08 0.74 1.0}
        res_high_po_0p69 {1.17 0.26 0.91 {}}
    }
    set model [get $name model]
    if {![dict exists $geometry $model]} {
        error "$name: no geometry for $model"
    }
    return [dict get $geometry $model]
}

# Centre of a terminal: d, s (middle of the first drain or source column),
# gn, gs (gate contact above or below the first finger, li only)
proc dart::pin {name terminal} {
    set x [get $name x]
    set y [get $name y]
    switch [get $name kind] {
        nfet - pfet {
            set w [get $name w]
            set reach [expr {$w / 2.0 + ([get $name kind] eq "pfet" ? 0.32 : 0.275)}]
            set gate [expr {([column $name 0] + [column $name 1]) / 2.0}]
            switch $terminal {
                d {return [list [column $name 0] $y]}
                s {return [list [column $name 1] $y]}
                gn {return [list [snap $gate] [snap [expr {$y + $reach}]]]}
                gs {return [list [snap $gate] [snap [expr {$y - $reach}]]]}
            }
        }
        res {
            # high-po snake of an even number of bars, both ends below: a on
            # the first bar, b on the last; or one straight bar, a below and
            # b above. ring is the middle of the guard ring's left side.
            lassign [resistor $name] pitch end ring straight
            set nx [get $name nx]
            set l [get $name l]
            set side [expr {[get $name mirror] ? -1 : 1}]
            set half [expr {($nx - 1) * $pitch / 2.0}]
            set ring [expr {$x - $half - $ring}]
            if {$nx == 1 && ![get $name snake]} {
                if {$straight eq {}} {
                    error "$name: no straight bar of [get $name model] is placed"
                }
                set reach [expr {$l / 2.0 + $straight}]
                switch $terminal {
                    a {return [list [snap $x] [snap [expr {$y - $reach}]]]}
                    b {return [list [snap $x] [snap [expr {$y + $reach}]]]}
                    ring {return [list [snap $ring] [snap $y]]}
                }
            }
            if {![get $name snake] || $nx % 2} {
                error "$name: only snakes of an even number of bars are placed"
            }
            set end [expr {$y - $l / 2.0 - $end}]
            switch $terminal {
                a {return [list [snap [expr {$x - $side * $half}]] [snap $end]]}
                b {return [list [snap [expr {$x + $side * $half}]] [snap $end]]}
                ring {return [list [snap $ring] [snap $y]]}
            }
        }
    }
    error "$name has no terminal $terminal"
}

# Top and bottom of the contact columns of a transistor
proc dart::span {name} {
    set y [get $name y]
    set h [expr {[get $name w] / 2.0}]
    return [list [snap [expr {$y - $h}]] [snap [expr {$y + $h}]]]
}

# m1 from a terminal straight up or down to y, then a via to layer there
# The terminal is d, s, gn, gs or a contact column's number; with layer m1
# the wire ends at y with no via.
proc dart::drop {name terminal y {layer m2}} {
    if {[string is integer $terminal]} {
        set x [column $name $terminal]
        set start [get $name y]
    } else {
        lassign [pin $name $terminal] x start
    }
    if {$terminal in {gn gs}} {
        via $x $start li m1 h
    } else {
        lassign [span $name] bottom top
        set start [expr {$y < $bottom ? $bottom : ($y > $top ? $top : $y)}]
    }
    if {$start != $y} {
        wire m1 $x $start $x $y
    }
    if {$layer ne "m1"} {
        via $x $y m1 $layer
    }
}

# Gate contacts of every finger on one side (n above, s below) joined on li,
# li from their middle out to y, and a via to layer there; returns {x y}
# The via's li pad is wider than the riser, so it either sits on the contact
# or leaves a full li space to it.
proc dart::gate {name side y {layer m1}} {
    set nf [get $name nf]
    lassign [pin $name g$side] first contact
    set reach [expr {abs($y - $contact)}]
    if {$reach > 0.001 && $reach < 0.34} {
        error "$name: gate via at $y is [format %.3f $reach] um from its contact"
    }
    set last [snap [expr {([column $name [expr {$nf - 1}]] + [column $name $nf]) / 2.0}]]
    set middle [snap [expr {($first + $last) / 2.0}]]
    wire li $first $contact $last $contact
    wire li $middle $contact $middle $y
    if {$layer ne "li"} {
        via $middle $y li $layer h
    }
    return [list $middle $y]
}

# Block
proc dart::begin {name ports} {
    set dart::ports $ports
    set dart::labelled {}
    set dart::devices [dict create]
    load $name -silent
    box values 0 0 0 0
}

proc dart::finish {name} {
    foreach port $dart::ports {
        if {$port ni $dart::labelled} {
            error "$name: port $port has no label"
        }
    }
    gds write $name.gds
}

# Magic's full rules over a written block, for the log
# It runs after every block is written: once Magic has run them, its GDS
# output drops the high-po resistor marker (RPM), and the resistor reads back
# as plain poly.
proc dart::check {name} {
    load $name
    select top cell
    box grow c 10um
    drc style drc(full)
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        puts "$name: $why ([llength $boxes]): [lrange $boxes 0 3]"

        # every box in um, with DART_DRC_ALL set
        if {[info exists ::env(DART_DRC_ALL)]} {
            foreach box $boxes {
                puts "    [lmap value $box {expr {$value * 0.005}}]"
            }
        }
        incr count [llength $boxes]
    }
    puts "$name: Magic DRC, full rules: $count errors"
}

# Ramp capacitor
proc dart::dart_cap {} {
    begin dart_cap {RAMP VSS}
    device XC1 cap_mim_m3_1 0 0 {w 19.215 l 19.215}

    # substrate tie under the bottom plate's edge
    tap p -9.5 -10.6 9.5 -10.6
    via 0 -10.6 m1 m3 h
    wire m3 0 -10.6 0 -9.6 0.5

    # ports: top plate on m4, bottom plate on its m4 strip
    port_label RAMP m4 -0.73 0
    port_label VSS m4 10.28 0
    finish dart_cap
}

# Ramp reset switch
proc dart::dart_reset {} {
    begin dart_reset {VDD VSS RST RSTB RAMP VSTART}
    device XP pfet_01v8_lvt 2.0 6.0 {w 10 l 0.35}
    device XPD pfet_01v8_lvt 3.6 6.0 {w 5 l 0.35}
    device XN nfet_01v8_lvt 6.5 6.0 {w 2 l 0.15}

    # n-well on VSTART, substrate on VSS
    well 0.2 0 4.5 12.0
    tap n 0.7 1.0 0.7 11.0
    tap p 7.8 4.5 7.8 7.5
    via 7.8 6.0 m1 m2
    wire m2 7.8 6.0 7.8 6.8

    # RAMP
    set y 6.6
    foreach {device terminal} {XP d XPD d XPD s XN d} {
        via [lindex [pin $device $terminal] 0] $y m1 m2
    }
    wire m2 [column XP 0] $y [column XN 0] $y

    # VSTART
    set y 5.4
    foreach {device terminal} {XP s XN s} {
        via [lindex [pin $device $terminal] 0] $y m1 m2
    }
    via 0.7 $y m1 m2
    wire m2 0.7 $y [column XN 1] $y

    # RST
    lassign [pin XPD gn] x1 y1
    lassign [pin XN gn] x2 y2
    via $x1 $y1 li m2 h
    via $x2 $y2 li m2 h
    path m2 [list $x1 $y1 $x1 9.4 $x2 9.4 $x2 $y2]

    # RSTB
    lassign [pin XP gn] x y
    via $x $y li m2 h
    wire m2 $x $y $x 12.3

    # VDD does not reach any device here
    rect m1 8.6 11.6 9.0 12.0

    port_label RAMP m2 5.0 6.6
    port_label VSTART m2 5.0 5.4
    port_label RST m2 5.0 9.4
    port_label RSTB m2 2.0 12.2
    port_label VSS m2 7.8 6.7
    port_label VDD m1 8.8 11.8
    finish dart_reset
}

# Ramp sink
# The twelve mirror units stand in one row between two dummies, with the
# cascodes and the resistor on the left and the steering cascodes and their
# gate drivers on the right, away from NB and NG.
proc dart::dart_sink {} {
    begin dart_sink {VDD VSS IREF NG NB NC NCD DIS DISB RAMP IPD}

    # mirror row: C O O D O O O O D O O C, every group centred on the row
    # Each unit is two fingers of 7.5 um (the schematic's w is the total),
    # its drain in the middle column and VSS on the outer two.
    set pitch 11.4
    set drains {XMC -1.2 XMD 0.0 XMO 1.2}
    set gates {XMC 5.6 XMD 6.4 XMO 5.6}
    set order {XDUMMY1 XMC1 XMO1 XMO2 XMD1 XMO3 XMO4 XMO5 XMO6 XMD2 XMO7 XMO8 XMC2 XDUMMY2}
    foreach name $order {
        set x [expr {[lsearch $order $name] * $pitch}]
        device $name nfet_01v8 $x 0 {w 7.5 l 5 nf 2}
        drop $name 0 -5.6 m1
        drop $name 2 -5.6 m1
        set group [string range $name 0 2]
        if {$group eq "XDU"} {
            drop $name 1 -5.6 m1
            gate $name s -4.6
        } else {
            drop $name 1 [dict get $drains $group]
            set bus [dict get $gates $group]
            gate $name n 4.6
            wire m1 $x 4.6 $x $bus
            via $x $bus m1 m2
        }
    }
    tap p -12.0 -5.6 154.5 -5.6

    # X, XD and XC along the row, NB and NG above it
    wire m2 22.8 1.2 160.24 1.2
    wire m2 -10.18 0.0 102.6 0.0
    wire m2 -7.68 -1.2 136.8 -1.2
    wire m2 11.4 5.6 136.8 5.6
    path m2 {-14.0 11.0 -14.0 6.4 102.6 6.4}

    # cascodes of the diode and copy legs, gates on NC
    device XCD nfet_01v8 -10.5 0 {w 7 l 0.35}
    device XCC nfet_01v8 -8.0 0 {w 7 l 0.35}
    drop XCD s 0.0
    drop XCC s -1.2
    drop XCD d -2.4
    drop XCC d -2.4
    wire m2 -8.32 -2.4 -8.32 -3.4
    gate XCD n 4.6
    gate XCC n 4.6
    wire m1 -10.5 4.6 -8.0 4.6

    # reference resistor: IREF below, NG above, guard ring to VSS
    device XRG res_high_po_0p35 -14.0 0 {l 20 nx 1 snake 0 guard 1}
    lassign [pin XRG a] x y
    via $x $y m1 m2
    path m2 [list $x $y $x -2.4 -10.82 -2.4]
    lassign [pin XRG b] x y
    via $x $y m1 m2
    lassign [pin XRG ring] left
    set right [expr {2 * -14.0 - $left}]
    via $right -5.6 li m1
    wire m1 $right -5.6 -12.0 -5.6

    # steering cascodes, alike and side by side: X outside, drain in the middle
    # RAMP leaves downwards, the gates upwards.
    device XCV nfet_01v8 157.0 0 {w 14 l 0.35 nf 2}
    device XCR nfet_01v8 159.6 0 {w 14 l 0.35 nf 2}
    foreach name {XCV XCR} {
        drop $name 0 1.2
        drop $name 2 1.2
        drop $name 1 -8.6
        gate $name n 7.7 m2
    }
    wire m2 159.6 -8.6 161.0 -8.6
    wire m2 157.0 -8.6 155.6 -8.6

    # substrate ties beside the cascodes and under the drivers
    tap p 154.5 -5.6 154.5 8.8
    tap p 154.5 8.8 158.6 8.8

    # gate drivers: n-channel row, drains on the gate risers
    device XGVN nfet_01v8 157.395 10.0 {w 0.42 l 0.5}
    device XGRN nfet_01v8 159.205 10.0 {w 0.42 l 0.5} h
    foreach name {XGVN XGRN} {
        drop $name d 10.0
        drop $name s 8.8 m1
        gate $name n 10.9
    }

    # p-channel row in its own n-well on NCD
    device XGVP pfet_01v8_lvt 157.32 15.0 {w 4 l 0.35}
    device XGRP pfet_01v8_lvt 159.28 15.0 {w 4 l 0.35} h
    foreach name {XGVP XGRP} {
        drop $name d 15.0
        drop $name s 17.9 m1
        gate $name s 12.3
    }
    well 156.3 12.3 160.5 18.4
    tap n 156.8 17.9 160.0 17.9
    wire m1 160.0 17.9 161.0 17.9

    # GV and GR up from the cascode gates; DIS and DISB between the rows
    wire m2 157.0 7.7 157.0 15.0
    wire m2 159.6 7.7 159.6 15.0
    path m1 {157.395 10.9 157.395 11.6 157.32 11.6 157.32 12.3}
    path m1 {159.205 10.9 159.205 11.6 159.28 11.6 159.28 12.3}

    port_label VDD m2 155.7 -8.6
    port_label VSS m1 -12.7 -5.6
    port_label IREF m2 -12.5 -2.4
    port_label NG m2 -14.0 8.0
    port_label NB m2 17.0 5.6
    port_label NC m1 -9.25 4.6
    port_label NCD m1 160.8 17.9
    port_label DIS m1 157.395 11.4
    port_label DISB m1 159.205 11.4
    port_label RAMP m2 160.9 -8.6
    port_label IPD m2 -8.32 -3.3
    finish dart_sink
}

# x of a steering device of the source, dx from the output unit's drain
proc dart::steer {dx} {
    return [snap [expr {-5.145 + $dx}]]
}

# Ramp source
# The nine mirror units stand in one row between two dummies, with the diode
# leg's switch, cascode and resistor on the left; the steering switches, split
# cascodes, their gate resistors and the RAMP cascode's driver sit above the
# output unit in the middle.
proc dart::dart_source {} {
    begin dart_source {VDD VSS IPD PG PB PC CHG CHGB RAMP}

    # mirror row: D D D D O D D D D, drains on the left column, VDD on the right
    set pitch 11.6
    set order {XDUMMY1 XMD1 XMD2 XMD3 XMD4 XMO XMD5 XMD6 XMD7 XMD8 XDUMMY2}
    foreach name $order {
        set x [expr {([lsearch $order $name] - 5) * $pitch}]
        device $name pfet_01v8 $x 0 {w 30 l 10}
        drop $name 1 16.6 m1
        switch [string range $name 0 2] {
            XDU {
                drop $name 0 16.6 m1
                gate $name n 16.6 li
            }
            XMD {
                drop $name 1 -16.8 m1
                drop $name 0 -6.0
                gate $name s -15.9 m2
                wire m2 $x -15.9 $x -17.8
                via $x -17.8 m2 m3
            }
            XMO {
                drop $name 1 -16.8 m1
                drop $name 0 10.0
                gate $name s -15.9 m2
                wire m2 $x -15.9 $x -18.8
            }
        }
    }

    # n-well taps round every unit and beside the diode leg's devices
    # A tap above and below is not enough: the middle of a 30 um unit is
    # more than 15 um from both (latch-up rule LU.3).
    tap n -68.3 16.6 63.3 16.6
    tap n -68.3 -16.8 63.3 -16.8
    foreach x {-64.2 -52.2 -40.6 -29.0 -17.4 -5.8 5.8 17.4 29.0 40.6 52.2} {
        tap n $x -16.8 $x 16.6
    }
    well -69.0 -17.3 64.0 17.2

    # XD along the row, PG under it
    wire m2 -65.28 -6.0 41.255 -6.0
    wire m3 -72.0 -17.8 46.4 -17.8

    # always-on switch and cascode of the diode leg
    device XSD pfet_01v8 -65.5 0 {w 8 l 0.15}
    device XCD pfet_01v8 -67.5 0 {w 16 l 0.35}
    drop XSD s -6.0
    drop XSD d 2.0
    drop XCD s 2.0
    wire m2 -67.18 2.0 -65.72 2.0
    drop XCD d 6.0
    gate XSD n 4.8 m2
    gate XCD s -8.8 m3

    # diode resistor: PG below, IPD above, guard ring to VSS
    device XRG res_high_po_0p35 -72.0 0 {l 20 nx 1 snake 0 guard 1}
    lassign [pin XRG a] x y
    via $x $y m1 m3
    wire m3 $x $y $x -17.8
    lassign [pin XRG b] x y
    via $x $y m1 m2
    path m2 [list $x $y -67.82 $y -67.82 6.0]
    lassign [pin XRG ring] left
    set right [expr {2 * -72.0 - $left}]
    via $right 4.8 li m2
    wire m2 $right 4.8 -65.5 4.8

    # switches over the output unit's drain: X between them, gates below
    device XSV pfet_01v8 [steer -1.5] 21.0 {w 1 l 0.15}
    device XSR pfet_01v8 [steer 1.5] 21.0 {w 1 l 0.15} h
    foreach name {XSV XSR} {
        drop $name s 21.0
        gate $name s 20.18
    }
    path m2 [list [steer 0] 10.0 [steer 0] 21.0]
    wire m2 [steer -1.28] 21.0 [steer 1.28] 21.0

    # split cascodes on the switch drains
    device XCV pfet_01v8 [steer -2.0] 25.5 {w 2 l 0.35}
    device XCR pfet_01v8 [steer 2.0] 25.5 {w 2 l 0.35} h
    wire m1 [steer -1.72] 21.5 [steer -1.72] 24.6
    wire m1 [steer 1.72] 21.5 [steer 1.72] 24.6

    # RAMP cascode gate driver: pull-up in the well, pull-down outside it
    device XGRU pfet_01v8 [steer -1.0] 30.0 {w 0.42 l 0.15} h
    device XGRN nfet_01v8 [steer 2.6] 30.0 {w 0.42 l 0.15}
    well [steer -3.6] 17.0 [steer 3.0] 27.3
    well [steer -3.6] 27.3 [steer -0.2] 31.0

    # GR: cascode gate up to both drains
    gate XCR n 26.82
    wire m1 [steer 2.0] 26.82 [steer 2.0] 30.0
    wire m1 [steer -0.78] 30.0 [steer 2.38] 30.0

    # CHG on both driver gates
    gate XGRU n 30.9
    gate XGRN n 30.9
    wire m1 [steer -1.0] 30.9 [steer 2.6] 30.9

    # switch gate resistors, the switch ends inside
    device XRSV res_high_po_0p35 [steer -8.0] 29.0 {l 17.25 nx 6 snake 1 guard 1}
    device XRSR res_high_po_0p35 [steer 8.0] 29.0 {l 17.25 nx 6 snake 1 guard 1} h
    foreach {resistor switch} {XRSV XSV XRSR XSR} {
        lassign [pin $resistor b] x y
        lassign [pin $switch gs] xs ys
        via $x $y li m1
        path m1 [list $x $y $x $ys $xs $ys]
    }
    lassign [pin XRSV a] x y
    via $x $y li m2
    path m2 [list $x $y $x 39.2 [steer 0.8] 39.2 [steer 0.8] 30.9]
    via [steer 0.8] 30.9 m1 m2
    lassign [pin XRSR a] x y
    via $x $y li m2
    wire m2 $x $y $x 19.6

    # RAMP out to the right, below the gate wiring
    drop XCR d 24.8
    wire m2 [steer 2.32] 24.8 [steer 4.3] 24.8

    # PC: diode leg's cascode, dump cascode and GR pull-down
    gate XCV n 26.82 m3
    via [steer 2.82] 30.0 m1 m3
    path m3 [list -67.5 -8.8 -67.5 28.2 [steer 2.82] 28.2 [steer 2.82] 30.0]
    wire m3 [steer -2.0] 26.82 [steer -2.0] 28.2

    # VDD up to the pull-up
    via [steer -3.4] 16.6 m1 m2
    path m2 [list [steer -3.4] 16.6 [steer -3.4] 30.0 [steer -1.22] 30.0]
    via [steer -1.22] 30.0 m1 m2

    # VSS: cascode drain to the left ring, joined to the left end on m4
    lassign [pin XRSV ring] left
    set right [expr {2 * [steer -8.0] - $left}]
    via $right 25.5 li m1
    wire m1 [steer -2.32] 25.5 $right 25.5
    via [steer -4.0] 25.5 m1 m4
    via -69.0 4.8 m2 m4
    path m4 [list -69.0 4.8 -69.0 40.0 [steer -4.0] 40.0 [steer -4.0] 25.5]

    port_label VDD m2 [steer -3.4] 18.0
    port_label VSS m2 -69.5 4.8
    port_label IPD m2 -70.0 11.0
    port_label PG m3 -50.0 -17.8
    port_label PB m2 0.0 -18.7
    port_label PC m3 -67.5 0.0
    port_label CHG m2 [steer -4.0] 39.2
    port_label CHGB m2 [steer 10.075] 20.0
    port_label RAMP m2 [steer 4.2] 24.8
    finish dart_source
}

# Comparator
# The preamplifier sits round x = 0 (its N side left), the StrongARM and the
# output buffers round x = 18, and the load resistors above the cascodes.
proc dart::dart_latch {} {
    begin dart_latch {VDD VSS INP INN CLK NT OUTP OUTN}

    # tail: four units, VSS below, TAIL on m2, NT on the gate bus
    set y 0.0
    foreach {name x orient} {XT1 -4.8 0 XT2 -1.6 0 XT3 1.6 h XT4 4.8 h} {
        device $name nfet_01v8 $x $y {w 4 l 2} $orient
        drop $name s -2.8 m1
        drop $name d 0.8
        drop $name gn 2.275
    }
    tap p -10.0 -2.8 6.5 -2.8
    wire m2 -5.945 0.8 5.945 0.8
    wire m2 -9.0 2.275 4.8 2.275

    # input pair: two rows, ABBA over BAAB, a dummy at each end tied to TAIL
    # A (XIP, INP, drain XN) takes its gate above, B (XIN, INN, drain XP) below.
    set rows {
        13.5 {XDUMMY1 -5.5 0 XIP1 -3.3 0 XIN1 -1.1 0 XIN2 1.1 h XIP2 3.3 h XDUMMY2 5.5 h}
        6.5 {XDUMMY3 -5.5 0 XIN3 -3.3 0 XIP3 -1.1 0 XIP4 1.1 h XIN4 3.3 h XDUMMY4 5.5 h}
    }
    foreach {y row} $rows {
        set top [expr {$y + 2.775}]
        set bottom [expr {$y - 2.775}]
        foreach {name x orient} $row {
            switch [string range $name 0 2] {
                XIP {
                    device $name nfet_01v8 $x $y {w 5 l 1} $orient
                    drop $name d [expr {$y + 1.0}]
                    drop $name gn $top
                }
                XIN {
                    device $name nfet_01v8 $x $y {w 5 l 1} $orient
                    drop $name d $y
                    drop $name gs $bottom
                }
                default {
                    device $name nfet_01v8 $x $y {w 5 l 1} $orient
                    drop $name d [expr {$y - 1.0}]
                    lassign [pin $name gn] gate
                    via $gate $top li m1 h
                    path m1 [list $gate $top [column $name 1] $top [column $name 1] [expr {$y + 2.5}]]
                }
            }
            drop $name s [expr {$y - 1.0}]
        }
        wire m2 -6.145 [expr {$y - 1.0}] 6.145 [expr {$y - 1.0}]
        via 0 [expr {$y - 1.0}] m2 m3
    }

    # XN and XP tracks of each row
    wire m2 -7.0 14.5 3.945 14.5
    wire m2 -1.745 13.5 7.0 13.5
    wire m2 -7.0 7.5 1.745 7.5
    wire m2 -3.945 6.5 7.0 6.5
    foreach y {14.5 7.5 18.0} {via -7.0 $y m2 m3}
    foreach y {13.5 6.5 18.0} {via 7.0 $y m2 m3}
    wire m3 -7.0 7.5 -7.0 18.0
    wire m3 7.0 6.5 7.0 18.0

    # TAIL trunk
    via 0 0.8 m2 m3
    wire m3 0 0.8 0 12.5

    # INP: gate buses above A, trunk on the left
    wire m2 -8.0 16.275 3.3 16.275
    wire m2 -8.0 9.275 1.1 9.275
    foreach y {16.275 9.275} {via -8.0 $y m2 m3}
    wire m3 -8.0 9.275 -8.0 16.275

    # INN: gate buses below B, trunk on the right up to the cascode gates
    wire m2 -1.1 10.725 8.0 10.725
    wire m2 -3.3 3.725 8.0 3.725
    foreach y {10.725 3.725 27.375} {via 8.0 $y m2 m3}
    wire m3 8.0 3.725 8.0 27.375

    # cascodes, gates on INN
    set y 22.1
    device XCN nfet_01v8_lvt -2.5 $y {w 10 l 0.5}
    device XCP nfet_01v8_lvt 2.5 $y {w 10 l 0.5} h
    foreach name {XCN XCP} {
        drop $name gn 27.375
        drop $name s 18.0
    }
    wire m2 -2.5 27.375 8.0 27.375
    wire m2 -7.0 18.0 -2.105 18.0
    wire m2 2.105 18.0 7.0 18.0

    # band-limit capacitors on PN and PP, channel on VSS
    device XKN nfet_01v8 -5.3 $y {w 1.5 l 1}
    device XKP nfet_01v8 5.3 $y {w 1.5 l 1} h
    foreach name {XKN XKP} {
        drop $name d 17.2 m1
        drop $name s 17.2 m1
        drop $name gn 23.125
    }
    tap p -6.2 17.2 -4.4 17.2
    tap p 4.4 17.2 6.2 17.2

    # PN and PP: cascode drain, capacitor gate, spine up to the load
    foreach {side drain} {-1 XCN 1 XCP} {
        set spine [expr {$side * 1.445}]
        via [column $drain 0] 23.125 m1 m2
        wire m2 [expr {$side * 5.3}] 23.125 $spine 23.125
        via $spine 23.125 m2 m3
        wire m3 $spine 23.125 $spine 32.5
        via $spine 32.5 li m3
    }

    # loads: high-po snakes, VDD at the outer end
    # Magic extracts the snake as 4 bars + 0.57 um; the bar is on the 10 nm
    # grid, since one of 24.545 um came out 0.47 um long.
    set y 45.1
    set bar 26.17
    device XRN res_high_po_0p69 -3.2 $y [list l $bar nx 4 snake 1 guard 1]
    device XRP res_high_po_0p69 3.2 $y [list l $bar nx 4 snake 1 guard 1] h
    foreach name {XRN XRP} {
        lassign [pin $name a] x
        via $x 30.8 li m2
    }
    wire m2 -4.955 30.8 25.8 30.8

    # guard rings to VSS, the two joined at the top on li
    lassign [pin XRN ring] x
    via $x $y li m2
    wire m2 -10.0 $y $x $y
    set top [expr {$y + $bar / 2.0 + 1.905}]
    rect li -0.6 [expr {$top - 0.085}] 0.6 [expr {$top + 0.085}]

    # StrongARM and buffers: n-channel row, VSS rail below
    set y 21.4
    foreach {name model w l x orient} {
        XBN3 nfet_01v8 0.42 0.15 11.6 0
        XBN1 nfet_01v8 0.42 0.15 13.2 0
        XM3 nfet_01v8 1.5 0.3 14.8 0
        XM1 nfet_01v8 2 0.3 16.4 0
        XMT nfet_01v8 2 0.15 18.0 0
        XM2 nfet_01v8 2 0.3 19.6 h
        XM4 nfet_01v8 1.5 0.3 21.2 h
        XBP1 nfet_01v8 0.42 0.15 22.8 h
        XBP3 nfet_01v8 0.42 0.15 24.4 h
    } {
        device $name $model $x $y [list w $w l $l] $orient
    }
    tap p 10.2 17.2 25.8 17.2
    foreach name {XBN3 XBN1 XMT XBP1 XBP3} {
        drop $name s 17.2 m1
    }

    # p-channel row in its n-well, VDD rail above
    set y 27.4
    foreach {name w x orient} {
        XBN4 0.84 10.8 0
        XBN2 0.84 12.4 0
        XR3 0.5 14.0 0
        XR1 0.5 15.6 0
        XM5 1.5 17.2 0
        XM6 1.5 18.8 h
        XR2 0.5 20.4 h
        XR4 0.5 22.0 h
        XBP2 0.84 23.6 h
        XBP4 0.84 25.2 h
    } {
        device $name pfet_01v8 $x $y [list w $w l 0.15] $orient
        drop $name s 30.8 m1
    }
    well 9.7 26.0 26.3 31.3
    tap n 10.2 30.8 25.8 30.8
    foreach x {10.5 18.0 25.5} {via $x 30.8 m1 m2}

    # S, DN and DP below the n-channel row
    set y 19.8
    foreach {name terminal} {XM1 s XMT d XM2 s XM1 d XM3 s XM2 d XM4 s} {
        drop $name $terminal $y
    }
    wire m2 15.095 $y 16.105 $y
    wire m2 16.695 $y 19.305 $y
    wire m2 19.895 $y 20.905 $y

    # gates between the rows: CLK, BN and BP; AN; AP; PN; PP
    foreach {name y} {
        XMT 23.3 XBN3 23.3 XBP3 23.3
        XM4 23.9 XBN1 23.9
        XM3 24.5 XBP1 24.5
        XM2 25.1
        XM1 25.7
    } {
        drop $name gn $y
    }
    foreach {name y} {
        XR1 23.3 XR2 23.3 XR3 23.3 XR4 23.3 XBN4 23.3 XBP4 23.3
        XM6 23.9 XBN2 23.9
        XM5 24.5 XBP2 24.5
    } {
        drop $name gs $y
    }
    wire m2 14.0 23.3 22.0 23.3
    wire m2 10.8 23.3 12.98 23.3
    wire m2 23.02 23.3 25.2 23.3
    wire m2 12.4 23.9 21.2 23.9
    wire m2 14.8 24.5 23.6 24.5
    wire m2 -1.445 25.1 19.6 25.1
    wire m2 1.445 25.7 16.4 25.7
    via -1.445 25.1 m2 m3
    via 1.445 25.7 m2 m3

    # drains above the p-channel row
    foreach {name y} {
        XBN4 28.8 XBN2 28.8 XR1 28.8 XM5 28.8
        XM6 28.8 XR2 28.8 XBP2 28.8 XBP4 28.8
        XR3 29.4 XR4 29.4
    } {
        drop $name d $y
    }
    wire m2 10.58 28.8 11.38 28.8
    wire m2 12.18 28.8 12.98 28.8
    wire m2 14.505 28.8 16.98 28.8
    wire m2 19.02 28.8 21.495 28.8
    wire m2 23.02 28.8 23.82 28.8
    wire m2 24.62 28.8 25.42 28.8
    wire m2 13.78 29.4 15.6 29.4
    wire m2 20.4 29.4 22.22 29.4

    # risers on m3: OUTN, BN, AN, DN, DP, AP, BP, OUTP
    foreach {x stops} {
        11.38 {21.4 28.8}
        12.98 {21.4 23.3 28.8}
        14.505 {21.4 23.9 28.8}
        15.6 {19.8 29.4}
        20.4 {19.8 29.4}
        21.495 {21.4 24.5 28.8}
        23.02 {21.4 23.3 28.8}
        24.62 {21.4 28.8}
    } {
        foreach y $stops {
            via $x $y [expr {$y == 21.4 ? "m1" : "m2"}] m3
        }
        wire m3 $x [lindex $stops 0] $x [lindex $stops end]
    }

    # VSS: spine on the left, m2 along the StrongARM's rail
    via -10.0 -2.8 m1 m3
    via -10.0 17.2 m2 m3
    via -10.0 45.1 m2 m3
    wire m3 -10.0 -2.8 -10.0 45.1
    wire m2 -10.0 17.2 25.8 17.2
    foreach x {-5.3 5.3 10.5 18.0 25.5} {via $x 17.2 m1 m2}

    port_label VDD m2 8.0 30.8
    port_label VSS m3 -10.0 10.0
    port_label INP m3 -8.0 12.8
    port_label INN m3 8.0 12.0
    port_label CLK m2 17.0 23.3
    port_label NT m2 -8.8 2.275
    port_label OUTP m2 25.0 28.8
    port_label OUTN m2 11.0 28.8
    finish dart_latch
}

if {[catch {
    set blocks {dart_cap dart_reset dart_latch dart_sink dart_source}
    foreach block $blocks {
        dart::$block
    }
    foreach block $blocks {
        dart::check $block
    }
} error]} {
    puts stderr "dart_core.tcl: $error\n$::errorInfo"
    exit 1
}
quit -noprompt
