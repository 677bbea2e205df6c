source [file join [file dirname [info script]] column.tcl]

# metal2 x ranges of COL and XFER inside sc_column
set column_lines {COL 4.15 4.45 XFER 4.85 5.15}

# axis between far_p and far_n, shared by the two mirrored switch sides
set axis -9.735

# drawing helpers, all numbers in um
proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
}

# via stack between two metals, by level (1 = metal1 ... 5 = metal5)
proc stack {x y from to} {
    set cuts {{} via1 via2 via3 via4}
    set cutsize {0 0.26 0.28 0.32 1.18}
    set pads {{} metal1 metal2 metal3 metal4 metal5}
    set padsize {0 0.38 0.40 0.50 0.50 1.42}
    for {set level $from} {$level <= $to} {incr level} {
        set size [lindex $padsize $level]
        if {$level == 4 && $to == 5} {set size 1.18}
        square [lindex $pads $level] $x $y $size
    }
    for {set level $from} {$level < $to} {incr level} {
        square [lindex $cuts $level] $x $y [lindex $cutsize $level]
    }
}

# via1 with narrow pads, for the 0.21 gap between source and drain strips
proc via1_narrow {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc make_device {device args} {
    box 0 0 0 0
    magic::gencell sky130::$device device_tmp {*}$args
    set cell [instance list celldef device_tmp]
    delete
    return $cell
}

proc place {cell name x y {orient ""}} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

# mim unit flipped so that its bottom-plate via3 strip is on the left; capm centred at cx
proc mim_unit {name cx cy} {
    place $::cap $name [expr {$cx - 0.73}] $cy h
}

proc dummy_sheet {x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
}

# feedback capacitor column
proc draw_cf_column {} {
    set order {D D P N N P D D}

    # dummy rows at the column cell's heights, 0.75 toward the edges
    mim_unit cf_dummy_bottom -5 34.25
    mim_unit cf_dummy_top -5 125.75
    set count(P) 0
    set count(N) 0
    for {set site 0} {$site < 8} {incr site} {
        set kind [lindex $order $site]
        set cy [expr {45 + 10 * $site}]
        if {$kind eq "D"} {
            mim_unit cf_dummy$site -5 $cy
            continue
        }
        mim_unit cf_[string tolower $kind]$count($kind) -5 $cy
        incr count($kind)

        # top plate to its own strap, bottom plate down to its far line
        # The via4 sits in the gap above the capm, because Magic refuses it stacked on the
        # kit's mimcap contact.
        set strap [expr {$kind eq "P" ? -6.9 : -3.1}]
        rect metal4 [expr {$strap - 0.59}] [expr {$cy + 3.5}] [expr {$strap + 0.59}] [expr {$cy + 5.04}]
        stack $strap [expr {$cy + 4.45}] 4 5
        square via2 [expr {$kind eq "P" ? -10.31 : -9.16}] $cy 0.28
    }

    # dummy rows and sites, joined into the strips
    dummy_sheet -10.51 30.2 -0.95 59.05
    dummy_sheet -10.51 100.95 -0.95 129.8
    foreach y {30.2 121.7} {
        dummy_sheet -0.95 $y 0 [expr {$y + 8.1}]
    }

    # matched straps to the tracks; BUSN runs the same length below its own tap
    rect metal5 -7.7 9.89 -6.1 100.16
    rect metal5 -3.9 9.89 -2.3 100.16
    stack -6.9 10.6 3 5
    stack -3.1 11.8 3 5

    # far lines, same length and two via2 each
    rect metal2 -10.51 18.1 -10.11 95.3
    rect metal2 -9.36 18.1 -8.96 95.3
}

# all sites dummy, tied to the strips and the ring
proc draw_dummy_column {name cx x1 x2 edge} {
    foreach site {0 1 2 3 4 5 6 7 8 9} y {34.25 45 55 65 75 85 95 105 115 125.75} {
        mim_unit ${name}_$site $cx $y
    }
    dummy_sheet $x1 30.2 $x2 129.8
    foreach y {30.2 121.7} {
        dummy_sheet $edge $y [expr {$edge < $x1 ? $x1 : $x2}] [expr {$y + 8.1}]
    }
}

# one side of the Cf switches, mirrored about the axis (dir -1 for P, +1 for N)
proc draw_side {dir bus_y out_name} {
    set orient [expr {$dir < 0 ? "h" : ""}]
    set y 21.0
    set gate_n [expr {$::axis + $dir * 2.2}]
    set gate_p [expr {$::axis + $dir * 4.6}]
    set reset [expr {$::axis + $dir * 7.6}]
    set side [expr {$dir < 0 ? "p" : "n"}]
    place $::tg_nfet fb_nfet_$side $gate_n $y $orient
    place $::tg_pfet fb_pfet_$side $gate_p $y $orient
    place $::reset_nfet amp_rst_$side $reset $y $orient

    # gates up to their rails
    rect metal1 [expr {$gate_n - 0.145}] [expr {$y + 0.505}] [expr {$gate_n + 0.145}] 26.9
    stack $gate_n 26.9 1 3
    rect metal1 [expr {$gate_p - 0.155}] [expr {$y + 1.025}] [expr {$gate_p + 0.155}] 27.8
    stack $gate_p 27.8 1 3
    rect metal1 [expr {$reset - 0.145}] [expr {$y + 1.005}] [expr {$reset + 0.145}] 26.0
    stack $reset 26.0 1 3

    # nwell tap to VDD
    set tap [expr {$gate_p + $dir * 0.89}]
    rect locali [expr {$tap - 0.085}] [expr {$y - 0.3}] [expr {$tap + 0.085}] [expr {$y + 0.3}]
    rect viali [expr {$tap - 0.085}] [expr {$y - 0.085}] [expr {$tap + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$tap - 0.115}] [expr {$y - 0.145}] [expr {$tap + 0.115}] 28.7
    stack $tap 28.7 1 3

    # sources and drains down to the far and out rails
    foreach {x offset bottom} [list $gate_n 0.22 0.655 $gate_p 0.32 1.18 $reset 0.22 1.155] {
        set source [expr {$x - $dir * $offset}]
        set drain [expr {$x + $dir * $offset}]
        if {$x == $reset} {
            rect metal1 [expr {$source - 0.115}] 10.35 [expr {$source + 0.115}] [expr {$y - $bottom}]
            via1_narrow $source $bus_y
            stack $source $bus_y 2 3
        } else {
            rect metal1 [expr {$source - 0.115}] 18.14 [expr {$source + 0.115}] [expr {$y - $bottom}]
            via1_narrow $source 18.3
        }
        rect metal1 [expr {$drain - 0.115}] 17.24 [expr {$drain + 0.115}] [expr {$y - $bottom}]
        via1_narrow $drain 17.4
    }
    rect metal2 [expr {$::axis + $dir * 0.375}] 18.1 [expr {$gate_p - $dir * 0.45}] 18.5
    rect metal2 [expr {$gate_n + $dir * 0.09}] 17.2 [expr {$reset + $dir * 0.35}] 17.6
    pin_label $out_name metal2 [expr {min($reset, $reset + $dir * 0.35)}] 17.2 [expr {max($reset, $reset + $dir * 0.35)}] 17.6
}

proc draw_switches {} {
    draw_side -1 10.6 OUTN
    draw_side 1 11.8 OUTP

    # far plates joined in the column reset, on the axis
    place $::cfr_nfet cfr $::axis 21.0
    set source [expr {$::axis - 0.22}]
    set drain [expr {$::axis + 0.22}]
    via1_narrow $source 20.845
    via1_narrow $drain 20.845
    rect metal2 -10.51 20.685 [expr {$source + 0.13}] 21.005
    rect metal2 [expr {$drain - 0.13}] 20.685 -8.96 21.005
    rect metal1 [expr {$::axis - 0.145}] 21.215 [expr {$::axis + 0.145}] 25.1
    stack $::axis 25.1 1 3

    # gate and supply rails
    foreach {name y} {CFR 25.1 AMP_RST 26.0 FB 26.9 FB_N 27.8 VDD 28.7} {
        rect metal3 -18.6 [expr {$y - 0.25}] -0.9 [expr {$y + 0.25}]
        pin_label $name metal3 -18.6 [expr {$y - 0.25}] -18.1 [expr {$y + 0.25}]
    }

    # buses extended left, same length for both
    foreach {name y} {BUSP 10.6 BUSN 11.8} {
        rect metal3 -17.6 [expr {$y - 0.25}] 0 [expr {$y + 0.25}]
        pin_label $name metal3 -17.6 [expr {$y - 0.25}] -17.1 [expr {$y + 0.25}]
    }
}

# substrate ring, tied to the VSS track and the dummy strips
proc draw_ring {left bottom right top} {
    set width 1.0
    foreach {x1 y1 x2 y2} [list \
            $left $bottom $right [expr {$bottom + $width}] \
            $left [expr {$top - $width}] $right $top \
            $left $bottom [expr {$left + $width}] $top \
            [expr {$right - $width}] $bottom $right $top] {
        rect psubdiff $x1 $y1 $x2 $y2
        rect locali $x1 $y1 $x2 $y2
        rect metal1 $x1 $y1 $x2 $y2
        rect psubdiffcont [expr {min($x1 + 0.2, $x2 - 0.2)}] [expr {min($y1 + 0.2, $y2 - 0.2)}] \
            [expr {max($x2 - 0.2, $x1 + 0.2)}] [expr {max($y2 - 0.2, $y1 + 0.2)}]
        rect viali [expr {min($x1 + 0.25, $x2 - 0.25)}] [expr {min($y1 + 0.25, $y2 - 0.25)}] \
            [expr {max($x2 - 0.25, $x1 + 0.25)}] [expr {max($y2 - 0.25, $y1 + 0.25)}]
    }
    pin_label VSS metal1 $left 60 [expr {$left + $width}] 61

    set inner_left [expr {$left + $width / 2}]
    set inner_right [expr {$right - $width / 2}]
    rect metal3 $left 9.15 0 9.65
    rect metal3 160 9.15 $right 9.65
    stack $inner_left 9.4 1 3
    stack $inner_right 9.4 1 3
    foreach y {35 80 125} {
        dummy_sheet $left [expr {$y - 0.6}] -21.21 [expr {$y + 0.6}]
        dummy_sheet 170.05 [expr {$y - 0.6}] $right [expr {$y + 0.6}]
        stack $inner_left $y 1 4
        stack $inner_right $y 1 4
    }
}

# ports of the column tracks at the right end, COL and XFER at the bottom edge
proc draw_labels {} {
    set y 1.0
    foreach name {VCMS SHS SHR SHS_TOP SHR_TOP SHS_BUS SHR_BUS VSS BUSP BUSN} {
        if {$name ni {VSS BUSP BUSN}} {
            pin_label $name metal3 160 [expr {$y - 0.25}] 161 [expr {$y + 0.25}]
        }
        set y [expr {$y + 1.2}]
    }
    foreach {name x1 x2} $::column_lines {
        for {set k 0} {$k < 16} {incr k} {
            pin_label $name$k metal2 [expr {$x1 + 10 * $k}] 0 [expr {$x2 + 10 * $k}] 0.3
        }
    }
}

# assembly
draw_column

load sc_array
set cap [make_device sky130_fd_pr__cap_mim_m3_1 w 7.7 l 7.7]
set reset_nfet [make_device sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 botc 0]
set tg_nfet [make_device sky130_fd_pr__nfet_01v8_lvt w 1 l 0.15 botc 0]
set tg_pfet [make_device sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 botc 0]
set cfr_nfet [make_device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 botc 0]

for {set k 0} {$k < 16} {incr k} {
    place sc_column xcolumn$k [expr {10 * $k}] 0
}
draw_cf_column

# The dummy capms sit off the site centre: on the left 0.7 out, so that capm.11 keeps 1.34
# to the Cf contact band, and on the right 1.0 out, so that their via3 clears column 15's.
draw_dummy_column dummy_left -15.7 -21.21 -11.65 -10.51
draw_dummy_column dummy_right 166.0 160.49 170.05 160
draw_switches
draw_ring -23.5 -2 172 132
draw_labels

select top cell
file mkdir build/layout
gds write build/layout/sc_array.gds
quit -noprompt
