namespace eval letra::letra_trim_dac {
    # unit pitch of both arrays
    variable pitch 2.9
    variable rowpitch 2.25

    # sink index per unit, rows 1 to 5 and columns 1 to 7; D is an inner dummy
    variable sinkrows {
        {4 3 4 2 4 3 4}
        {3 4 4 2 4 4 3}
        {D D 1 0 1 D D}
        {3 4 4 2 4 4 3}
        {4 3 4 2 4 3 4}
    }

    # source track of each sink net, from a unit's origin
    variable sourcetrack {4 0.51 3 0.09 2 -0.33 1 0.51 0 0.09}

    variable unit {w 1 l 2 nf 1 topc 1 botc 0}
}

proc letra::letra_trim_dac::fmt {value} {
    return [format %.3f $value]
}

proc letra::letra_trim_dac::rect {layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc letra::letra_trim_dac::via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc letra::letra_trim_dac::hline {x1 x2 y} {
    rect metal2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.1}]
}

proc letra::letra_trim_dac::spine {x y1 y2} {
    rect metal1 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# the label sits on plain metal2, clear of any via under the pad
proc letra::letra_trim_dac::pad {name x y} {
    variable pads
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    dict set pads $name [list $x $y]
}

proc letra::letra_trim_dac::start_cell {name} {
    if {[cellname list exists $name] == 0} {
        cellname create $name
    }
    load $name -silent
    box values -1000 -1000 1000 1000
    select area
    delete
    select clear
    box values 0 0 0 0
}

# hv nmos from the kit generator, lower-left corner at (x, y)
# a layout already holding the same device gets a new instance of that cell
# rather than a fresh call, which would draw the cell over itself again
proc letra::letra_trim_dac::device {name x y params} {
    set parameters [dict merge [sg13g2::sg13_hv_nmos_defaults] {guard 0 viasrc 0 viadrn 0 viagate 0} $params]
    set parameters [sg13g2::sg13_hv_nmos_check $parameters]
    set def sg13_hv_nmos_[magic::get_gencell_hash $parameters]
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    if {[cellname list exists $def] == 0} {
        magic::gencell sg13g2::sg13_hv_nmos $name {*}$parameters
    } else {
        getcell $def
        identify $name
    }
    select clear
}

# dummy unit: gate, source and drain joined over the gate head
proc letra::letra_trim_dac::dummy {name x y} {
    variable unit
    device $name $x $y $unit
    rect metal1 [expr {$x + 0.02}] [expr {$y + 0.25}] [expr {$x + 0.28}] [expr {$y + 1.5}]
    rect metal1 [expr {$x + 2.40}] [expr {$y + 0.25}] [expr {$x + 2.66}] [expr {$y + 1.5}]
    rect metal1 [expr {$x + 0.02}] [expr {$y + 1.2}] [expr {$x + 2.66}] [expr {$y + 1.5}]
}

proc letra::letra_trim_dac::tap_rail {x1 x2 y} {
    rect hvpsubdiff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect hvpsc [expr {$x1 + 0.12}] [expr {$y - 0.08}] [expr {$x2 - 0.12}] [expr {$y + 0.08}]
    rect metal1 [expr {$x1 - 0.1}] [expr {$y - 0.35}] [expr {$x2 + 0.1}] [expr {$y + 0.3}]
    rect metal2 [expr {$x1 - 0.1}] [expr {$y - 0.3}] [expr {$x2 + 0.1}] [expr {$y + 0.3}]
    rect via1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
}

# unit array with its dummy ring; roles hold the inner five rows
# returns a list of {name x y role} for the units that are not dummies
proc letra::letra_trim_dac::unit_array {prefix x0 y0 roles} {
    variable pitch
    variable rowpitch
    set units {}
    set count 0
    for {set row 0} {$row < 7} {incr row} {
        for {set column 0} {$column < 9} {incr column} {
            set x [expr {$x0 + $column * $pitch}]
            set y [expr {$y0 + $row * $rowpitch}]
            set role D
            if {$row > 0 && $row < 6 && $column > 0 && $column < 8} {
                set role [lindex $roles [expr {$row - 1}] [expr {$column - 1}]]
            }
            if {$role eq "D"} {
                dummy ${prefix}_dummy_$count $x $y
                incr count
            } else {
                lappend units [list $row $x $y $role]
            }
        }
    }

    # ring columns down to the bottom row, bottom row joined along its gate heads
    set ytop [expr {$y0 + 6 * $rowpitch + 1.2}]
    foreach column {0 8} {
        set x [expr {$x0 + $column * $pitch}]
        rect metal1 [expr {$x + 0.02}] [expr {$y0 + 0.25}] [expr {$x + 0.28}] $ytop
        rect metal1 [expr {$x + 2.40}] [expr {$y0 + 0.25}] [expr {$x + 2.66}] $ytop
    }
    rect metal1 [expr {$x0 + 0.02}] [expr {$y0 + 1.2}] [expr {$x0 + 8 * $pitch + 2.66}] [expr {$y0 + 1.5}]
    return $units
}

proc letra::draw_letra_trim_dac {} {
    ::letra::letra_trim_dac::draw
}

proc letra::letra_trim_dac::draw {} {
    variable pitch
    variable rowpitch
    variable sinkrows
    variable sourcetrack
    variable unit
    variable pads [dict create]

    set units [units]
    units microns
    start_cell letra_trim_dac

    # floorplan
    set ybot 0.35
    set ya 6.0
    set ytop [expr {$ya + 6 * $rowpitch + 2.05}]
    set xs 3.93
    set xspine [dict create VBN 0.8 S0 1.35 S1 1.9 S2 2.45 S3 3.0 S4 3.55]
    set channel [dict create S0 1.25 S1 1.67 S2 2.09 S3 2.51 S4 2.93]
    set xgap [expr {$xs + 8 * $pitch + 2.68}]
    set xts [expr {$xgap + 0.45}]
    set xtd [expr {$xgap + 1.15}]
    set xk [expr {$xgap + 1.6}]
    set xright [expr {$xk + 8 * $pitch + 2.98}]
    set yxb 3.2
    set ysign 2.5
    # td jogs below ts so that the strip of xcd climbing to it stays clear of a load column
    set yts 6.02
    set ytd 5.6

    # substrate rails
    tap_rail 0.1 [expr {$xright - 0.1}] $ybot
    tap_rail 0.1 [expr {$xright - 0.1}] $ytop
    rect metal1 0 $ybot 0.25 $ytop
    rect metal1 [expr {$xs + 0.02}] [expr {$ya + 6 * $rowpitch + 1.2}] [expr {$xk + 8 * $pitch + 2.66}] $ytop

    # sink array
    set spinevias [dict create VBN {} S0 {} S1 {} S2 {} S3 {} S4 {}]
    set tsvias {}
    set index [dict create 0 0 1 0 2 0 3 0 4 0]
    set reach [dict create]
    foreach entry [unit_array xk $xs $ya $sinkrows] {
        lassign $entry row x y role
        set name xk${role}_[dict get $index $role]
        dict incr index $role
        device $name $x $y $unit

        set ys [expr {$y + [dict get $sourcetrack $role]}]
        rect metal1 [expr {$x + 2.40}] [expr {min($y + 0.25, $ys - 0.15)}] [expr {$x + 2.66}] [expr {$y + 1.11}]
        via [expr {$x + 2.53}] $ys
        via [expr {$x + 0.15}] [expr {$y + 0.93}]
        rect metal1 [expr {$x + 1.19}] [expr {$y + 1.2}] [expr {$x + 1.49}] [expr {$y + 1.5}]
        via [expr {$x + 1.34}] [expr {$y + 1.35}]

        dict set reach $row S$role [list [expr {$x + 2.53}] $ys]
        dict set reach $row VBN [list [expr {$x + 1.34}] [expr {$y + 1.35}]]
        if {![dict exists $reach $row TS]} {
            dict set reach $row TS [list [expr {$x + 0.15}] [expr {$y + 0.93}]]
        }
    }
    dict for {row nets} $reach {
        dict for {net point} $nets {
            lassign $point x y
            if {$net eq "TS"} {
                hline $x $xts $y
                via $xts $y
                lappend tsvias $y
            } else {
                hline [dict get $xspine $net] $x $y
                via [dict get $xspine $net] $y
                dict lappend spinevias $net $y
            }
        }
    }

    # magnitude switches: even contacts to VSS, odd ones to the sink net
    set xb 4.3
    foreach k {0 1 2 3 4} {
        set nf [expr {1 << $k}]
        set params [list w 1 l 0.45 nf $nf topc 1 botc 0 conn_gates [expr {$nf > 1}]]
        device xb$k $xb $yxb $params
        set yc [dict get $channel S$k]
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$xb + 0.15 + $i * 0.83}]
            if {$i % 2 == 0} {
                rect metal1 [expr {$x - 0.13}] $ybot [expr {$x + 0.13}] [expr {$yxb + 1.11}]
            } else {
                rect metal1 [expr {$x - 0.13}] [expr {$yc - 0.15}] [expr {$x + 0.13}] [expr {$yxb + 1.11}]
                via $x $yc
                set xend $x
            }
        }
        hline [dict get $xspine S$k] $xend $yc
        via [dict get $xspine S$k] $yc
        dict lappend spinevias S$k $yc

        set xg [expr {$xb + 0.565}]
        rect metal1 [expr {$xg - 0.15}] [expr {$yxb + 1.32}] [expr {$xg + 0.15}] [expr {$yxb + 1.62}]
        via $xg [expr {$yxb + 1.47}]
        pad MAG$k $xg [expr {$yxb + 1.67}]
        set xb [expr {$xb + $nf * 0.83 + 0.3 + 0.5}]
    }

    # spines of the sink array
    set yvbn 3.6
    via [dict get $xspine VBN] [expr {$yvbn - 0.15}]
    pad VBN [dict get $xspine VBN] $yvbn
    dict lappend spinevias VBN [expr {$yvbn - 0.15}]
    dict for {net ys} $spinevias {
        spine [dict get $xspine $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
    spine $xts $yts [tcl::mathfunc::max {*}$tsvias]
    via $xts $yts

    # load copy array
    set kdroles {}
    foreach roles $sinkrows {
        set line {}
        foreach role $roles {
            lappend line [expr {$role eq "D" ? "D" : "K"}]
        }
        lappend kdroles $line
    }
    set tdvias {}
    set reach [dict create]
    set count 0
    foreach entry [unit_array xkd $xk $ya $kdroles] {
        lassign $entry row x y role
        device xkd_$count $x $y $unit
        incr count
        rect metal1 [expr {$x + 0.02}] [expr {$y + 1.2}] [expr {$x + 2.2}] [expr {$y + 1.5}]
        via [expr {$x + 2.53}] [expr {$y + 0.93}]
        dict set reach $row [list [expr {$x + 2.53}] [expr {$y + 0.93}]]
    }
    for {set column 1} {$column < 8} {incr column} {
        set x [expr {$xk + $column * $pitch}]
        rect metal1 [expr {$x + 0.02}] [expr {$ya + 0.25}] [expr {$x + 0.28}] [expr {$ya + 6 * $rowpitch + 1.2}]
    }
    dict for {row point} $reach {
        lassign $point x y
        hline $xtd $x $y
        via $xtd $y
        lappend tdvias $y
    }
    spine $xtd $ytd [tcl::mathfunc::max {*}$tdvias]
    via $xtd $ytd

    # the right ring column also ties the bottom rail
    set x [expr {$xk + 8 * $pitch}]
    rect metal1 [expr {$x + 0.02}] $ybot [expr {$x + 0.28}] [expr {$ya + 0.25}]

    # sign and connect switches: left strip, right strip, gate
    set gatetrack [dict create TRK 1.25 SIGNB 1.67 SIGN 2.09]
    set switches {
        xsm TT SM SIGNB
        xdm SM DT SIGN
        xct TS TT TRK
        xsp TT SP SIGN
        xdp SP DT SIGNB
        xcd DT TD TRK
    }
    set x [expr {$xk + 3.1}]
    set strips [dict create]
    set gates [dict create]
    foreach {name left right gate} $switches {
        device $name $x $ysign {w 2 l 0.45 nf 1 topc 0 botc 1}
        dict lappend strips $left [expr {$x + 0.15}]
        dict lappend strips $right [expr {$x + 0.98}]
        set xg [expr {$x + 0.565}]
        set yg [dict get $gatetrack $gate]
        rect metal1 [expr {$xg - 0.15}] [expr {$yg - 0.15}] [expr {$xg + 0.15}] [expr {$ysign + 0.23}]
        via $xg $yg
        dict lappend gates $gate $xg
        set x [expr {$x + 2.13}]
    }
    set xlast [expr {$x - 1.0}]

    foreach {net offset} {TT 0.65 DT 1.07} {
        set positions [dict get $strips $net]
        set y [expr {$ysign + $offset}]
        hline [tcl::mathfunc::min {*}$positions] [tcl::mathfunc::max {*}$positions] $y
        foreach xstrip $positions {
            via $xstrip $y
        }
    }
    set ypad [expr {$ysign + 1.85}]
    foreach net {SM SP} {
        lassign [dict get $strips $net] x1 x2
        rect metal1 [expr {$x1 - 0.13}] [expr {$ypad - 0.3}] [expr {$x2 + 0.13}] $ypad
        set xc [expr {($x1 + $x2) / 2.0}]
        via $xc [expr {$ypad - 0.15}]
        pad $net $xc $ypad
    }
    foreach {net yjog xfrom} [list TS $yts $xts TD $ytd $xtd] {
        set xstrip [dict get $strips $net]
        rect metal1 [expr {$xstrip - 0.13}] [expr {$ysign + 2.3}] [expr {$xstrip + 0.13}] [expr {$yjog + 0.15}]
        via $xstrip $yjog
        hline $xfrom $xstrip $yjog
    }
    set xpad [expr {$xlast + 1.2}]
    set ypad [expr {$ysign + 0.9}]
    foreach net {SIGN SIGNB TRK} {
        set yg [dict get $gatetrack $net]
        hline [lindex [dict get $gates $net] 0] $xpad $yg
        rect metal2 [expr {$xpad - 0.1}] $yg [expr {$xpad + 0.1}] $ypad
        pad $net $xpad $ypad
        set xpad [expr {$xpad + 1.2}]
    }

    # ports in schematic order
    dict set pads VSS [list 2.0 [expr {$ybot + 0.25}]]
    foreach name {SP SM SIGN SIGNB MAG0 MAG1 MAG2 MAG3 MAG4 VBN TRK VSS} {
        lassign [dict get $pads $name] x y
        box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
        label $name FreeSans 0.2 0 0 0 c metal2
        port make
    }

    select top cell
    units {*}$units
}
