# sc_column, one column of the switched-capacitor array (um, origin lower-left)

namespace eval column {
    variable flip 0
    # VCMS moves when its follower is switched and stays far from the buses. VSS below
    # BUSP and the tap strip above BUSN are not alike: 36.3 against 27.6 fF extracted.
    variable tracks {VCMS 1.0 SHS 2.2 SHR 3.4 SHS_TOP 4.6 SHR_TOP 5.8 SHS_BUS 7.0
        SHR_BUS 8.2 VSS 9.4 BUSP 10.6 BUSN 11.8}
}

# rectangle, mirrored about x = 5 while drawing the reset half
proc column::rect {layer x1 y1 x2 y2} {
    variable flip
    if {$flip} {
        lassign [list [expr {10.0 - $x2}] [expr {10.0 - $x1}]] x1 x2
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc column::square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack from metal level lower to level upper
proc column::via {x y lower upper} {
    set pad {0 0.38 0.38 0.5 0.5 2.0}
    set cut {0 0.26 0.28 0.32 1.18}
    for {set k $lower} {$k < $upper} {incr k} {
        set size [lindex $cut $k]
        foreach level [list $k [expr {$k + 1}]] {
            square metal$level $x $y [expr {max([lindex $pad $level], $size)}]
        }
        square via$k $x $y $size
    }
}

proc column::line {x y1 y2} {
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc column::bar {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# move an instance so that its bounding box starts at x y
proc column::place {name x y} {
    select cell $name
    box values {*}[select bbox]
    move to ${x}um ${y}um
    select clear
}

# nfet with its diffusion centred on x y; gate contact on top only
proc column::nfet {name w x y} {
    variable flip
    if {$flip} {set x [expr {10.0 - $x}]}
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l 0.15 guard 0 botc 0
    set half [expr {$w >= 1 ? 0.785 : 0.495}]
    place $name [expr {$x - 0.365}] [expr {$y + 0.155 - $half}]
}

# source or drain of the nfet at x y to the metal2 line at x_line
proc column::terminal {x y x_line} {
    if {$x_line < $x} {
        bar [expr {$x_line - 0.19}] [expr {$x - 0.105}] $y
    } else {
        bar [expr {$x + 0.105}] [expr {$x_line + 0.19}] $y
    }
    via $x_line $y 1 2
}

# gate contact raised to y_bar, then to the metal2 line at x_line if given
proc column::gate {x y w y_bar {x_line {}}} {
    set bottom [expr {$y + ($w >= 1 ? 0.66 : 0.37)}]
    rect metal1 [expr {$x - 0.145}] $bottom [expr {$x + 0.145}] [expr {$y_bar + 0.19}]
    if {$x_line ne {}} {
        rect metal1 [expr {min($x_line - 0.19, $x - 0.145)}] [expr {$y_bar - 0.19}] \
            [expr {max($x_line + 0.19, $x + 0.145)}] [expr {$y_bar + 0.19}]
        via $x_line $y_bar 1 2
    }
}

# mim unit with its capm centred on x y; the kit's bottom-plate contact points up, down or right
proc column::mim {name x y contact} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 7.7 l 7.7
    select cell $name
    switch $contact {
        up {rotate 270}
        down {rotate 90}
    }
    place $name [expr {$x - 4.05}] [expr {$y - ($contact eq "down" ? 5.51 : 4.05)}]
}

# one half of the switches, drawn for the signal side and mirrored for the reset side
proc column::half {side} {
    variable flip
    variable tracks
    if {$side eq "sig"} {
        set flip 0
        set names {xm3 xm5 xm8 xm1}
        lassign [list SHS SHS_TOP SHS_BUS BUSP] input clamp sample bus
    } else {
        set flip 1
        set names {xm4 xm6 xm9 xm2}
        lassign [list SHR SHR_TOP SHR_BUS BUSN] input clamp sample bus
    }
    lassign $names bottom transfer tap top

    # bottom-plate switch
    nfet $bottom 1 2.6 15.0
    terminal 2.6 15.0 0.35
    gate 2.6 15.0 1 16.3 0.95

    # bus tap on xfer, gate bar shared in the middle
    nfet $transfer 1 2.6 21.0
    terminal 2.6 21.0 0.85
    terminal 2.6 21.0 3.35
    gate 2.6 21.0 1 22.3

    # bus tap on the sampling edge
    nfet $tap 1 2.6 24.0
    terminal 2.6 24.0 0.85
    terminal 2.6 24.0 3.35
    gate 2.6 24.0 1 24.95 1.55

    # top plate to vcms
    nfet $top 0.42 2.3 26.6
    terminal 2.3 26.6 0.85
    terminal 2.3 26.6 2.75
    gate 2.3 26.6 0.42 27.55 2.15

    # gate and supply lines from the channel
    foreach {x net top_y} [list 0.95 $input 16.49 1.55 $sample 25.14 2.15 $clamp 27.74 2.75 VCMS 26.79] {
        set y [dict get $tracks $net]
        line $x [expr {$y - 0.19}] $top_y
        via $x $y 2 3
    }

    # bus stub, equal for both buses: it runs from below BUSP so that both cross both tracks
    line 3.35 10.41 24.19
    via 3.35 [dict get $tracks $bus] 2 3

    # bottom plate line, jogged under the dummy row into the capacitor area
    line 0.35 14.81 29.9
    rect metal2 0.2 29.6 1.65 29.9
    line 1.5 29.6 [expr {$side eq "sig" ? 119.44 : 100.94}]

    # top plate: strap on metal5, dropped beside the clamp to a metal2 line
    rect metal5 1.2 27.6 3.2 111.6
    via 2.2 28.6 4 5
    rect metal4 0.6 28.01 2.79 29.19
    via 0.85 28.6 2 4
    line 0.85 20.81 28.79
}

proc draw_column {} {
    set order {S R R S S R R S}

    load sc_column
    box -5um -5um 20um 140um
    select area
    delete
    select clear
    set column::flip 0

    # channel tracks
    foreach {net y} $column::tracks {
        column::rect metal3 0 [expr {$y - 0.25}] 10 [expr {$y + 0.25}]
    }

    # substrate tap strip to vss
    column::rect psubdiff 0.3 12.7 9.7 13.3
    column::rect locali 0.35 12.83 9.65 13.17
    column::rect metal1 0.16 12.82 9.7 13.18
    column::rect psubdiffcont 0.4 12.915 9.6 13.085
    column::rect mcon 0.4 12.915 9.6 13.085
    column::line 0.35 9.21 13.19
    column::via 0.35 9.4 2 3
    column::via 0.35 13.0 1 2

    # col and xfer lines from the bottom edge
    column::line 4.3 0 15.19
    column::line 5.0 0 22.49

    # col joins both bottom-plate switches
    column::bar 2.705 7.295 15.0
    column::via 4.3 15.0 1 2

    # crowbar between the bottom plates
    column::nfet xm7 1 5.0 18.0
    column::terminal 5.0 18.0 0.35
    column::terminal 5.0 18.0 9.65
    column::gate 5.0 18.0 1 19.3 5.0

    # xfer gate bar for both bus taps
    column::bar 2.455 7.545 22.3
    column::via 5.0 22.3 1 2

    column::half sig
    column::half rst
    set column::flip 0

    # capacitor units, bottom-plate contacts facing their same-net neighbour
    foreach kind $order index {0 1 2 3 4 5 6 7} {
        set y [expr {45.0 + 10 * $index}]
        set contact [expr {$index % 2 ? "up" : "down"}]
        column::mim xc[expr {$index + 1}] 5.0 $y $contact
        set x [expr {$kind eq "S" ? 1.5 : 8.5}]
        column::via $x [expr {$contact eq "up" ? $y + 4.25 : $y - 4.25}] 2 3

        # top plate to its strap through a metal4 tab into the gap away from the contact,
        # because Magic refuses a via4 stacked on the kit's mimcap contact
        set x [expr {$kind eq "S" ? 2.2 : 7.8}]
        set side [expr {$contact eq "up" ? -1 : 1}]
        column::rect metal4 [expr {$x - 0.59}] [expr {$y + $side * 3.5}] \
            [expr {$x + 0.59}] [expr {$y + $side * 5.04}]
        column::via $x [expr {$y + $side * 4.45}] 4 5
    }

    # paired contacts share their metal4 at the unit boundary
    foreach y {60 80 100} {
        column::rect metal4 1.01 [expr {$y - 0.49}] 8.99 [expr {$y + 0.49}]
    }

    # dummy rows, plates shorted and carried across the cell edges
    # Their capm sits 0.75 um nearer the cell edge than a unit's: the first and last units
    # face them with a 1.66 um contact band, and capm.11 needs 1.34 um to that metal3.
    foreach {name y} {xd1 34.25 xd2 125.75} {
        column::mim $name 5.0 $y right
        column::rect metal3 0 [expr {$y - 4.05}] 10.51 [expr {$y + 4.05}]
        column::rect metal4 0 [expr {$y - 3.65}] 10.49 [expr {$y + 3.65}]
    }

    box 0 0 0 0
}
