namespace eval letra::letra_slice {
    variable height 44.0
    variable wire 0.3
}

proc letra::letra_slice::rect {layer x1 y1 x2 y2} {
    box values [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
        [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]
    paint $layer
}

proc letra::letra_slice::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal3 runs across, metal4 up and down
proc letra::letra_slice::m3 {y x1 x2} {
    variable wire
    set half [expr {$wire / 2}]
    rect metal3 [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc letra::letra_slice::m4 {x y1 y2} {
    variable wire
    set half [expr {$wire / 2}]
    rect metal4 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc letra::letra_slice::via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via2 $x $y 0.1
}

proc letra::letra_slice::via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3 $x $y 0.1
}

# a pad reached on metal4
proc letra::letra_slice::up {x y} {
    via2 $x $y
    via3 $x $y
}

proc letra::letra_slice::place {cell name x y} {
    box values $x $y $x $y
    getcell $cell
    identify $name
}

proc letra::letra_slice::pin {name layer x y} {
    box values $x $y $x $y
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

proc letra::draw_letra_slice {} {
    foreach cell {letra_trim_switch letra_preamp letra_level_up letra_latch letra_slice_output letra_trim_dac} {
        letra::draw_$cell
    }
    letra::letra_slice::draw
}

proc letra::letra_slice::draw {} {
    variable height
    units microns
    load letra_slice -silent
    box 0 0 0 0

    # parts, lower-left corners
    set preamp {5 2}
    set switch {8.115 24}
    set latch {36 2}
    set output {95 2}
    set dac {116 2}
    set level {159.475 26}
    place letra_preamp xpreamp {*}$preamp
    place letra_trim_switch xswitch {*}$switch
    place letra_latch xlatch {*}$latch
    place letra_slice_output xoutput {*}$output
    place letra_trim_dac xtrim {*}$dac
    place letra_level_up xsign {*}$level

    # supply rails, clear of the next slice's rails when fifteen abut
    set right 177
    rect metal3 0 0.3 $right 1.5
    rect metal3 0 [expr {$height - 1.5}] $right [expr {$height - 0.3}]
    set vss 0.9
    set vdda [expr {$height - 0.9}]

    # column buses on metal4, full height
    set bus_vin 1.0
    set bus_tm 2.0
    set bus_tmb 3.0
    foreach x [list $bus_vin $bus_tm $bus_tmb] { m4 $x 0 $height }

    # input switch
    lassign $switch sx sy
    m3 [expr {$sy + 1.555}] $bus_vin [expr {$sx + 0.785}]
    via3 $bus_vin [expr {$sy + 1.555}]
    via2 [expr {$sx + 0.785}] [expr {$sy + 1.555}]
    m3 [expr {$sy + 3.075}] $bus_tmb [expr {$sx + 1.2}]
    via3 $bus_tmb [expr {$sy + 3.075}]
    via2 [expr {$sx + 1.2}] [expr {$sy + 3.075}]
    set tm_y [expr {$sy + 4.5}]
    m3 $tm_y $bus_tm [expr {$sx + 2.63}]
    via3 $bus_tm $tm_y
    via3 [expr {$sx + 2.63}] $tm_y
    m4 [expr {$sx + 2.63}] $tm_y [expr {$sy + 3.075}]
    up [expr {$sx + 2.63}] [expr {$sy + 3.075}]

    # tap from the ladder side, to the switch and the preamp
    lassign $preamp px py
    set tap_y 23.0
    m3 $tap_y 0 [expr {$px + 24.17}]
    via3 [expr {$px + 24.17}] $tap_y
    m4 [expr {$px + 24.17}] $tap_y [expr {$py + 10.14}]
    up [expr {$px + 24.17}] [expr {$py + 10.14}]
    via3 [expr {$sx + 3.045}] $tap_y
    m4 [expr {$sx + 3.045}] $tap_y [expr {$sy + 1.555}]
    up [expr {$sx + 3.045}] [expr {$sy + 1.555}]

    # switched input to the preamp
    up [expr {$sx + 1.915}] [expr {$sy + 1.555}]
    m4 [expr {$sx + 1.915}] [expr {$sy + 1.555}] [expr {$py + 10.14}]
    up [expr {$px + 5.03}] [expr {$py + 10.14}]

    # preamp outputs to the latch inputs
    lassign $latch lx ly
    up [expr {$px + 23.2}] [expr {$py + 4.3}]
    m3 [expr {$py + 4.3}] [expr {$px + 23.2}] [expr {$lx + 6.5}]
    via3 [expr {$lx + 6.5}] [expr {$py + 4.3}]
    m4 [expr {$lx + 6.5}] [expr {$py + 4.3}] [expr {$ly + 18.05}]
    up [expr {$lx + 6.5}] [expr {$ly + 18.05}]
    set outm_y [expr {$py + 2.5}]
    up [expr {$px + 6.0}] [expr {$py + 4.3}]
    m4 [expr {$px + 6.0}] [expr {$py + 4.3}] $outm_y
    via3 [expr {$px + 6.0}] $outm_y
    m3 $outm_y [expr {$px + 6.0}] [expr {$lx + 9.5}]
    via3 [expr {$lx + 9.5}] $outm_y
    m4 [expr {$lx + 9.5}] $outm_y [expr {$ly + 17.65}]
    up [expr {$lx + 9.5}] [expr {$ly + 17.65}]

    # bias and latch clocks
    set bus_vbp [expr {$lx + 10.725}]
    set bus_equ [expr {$lx + 8.065}]
    set bus_clkl [expr {$lx + 25.525}]
    set bus_clklb [expr {$lx + 36.185}]
    foreach x [list $bus_vbp $bus_equ $bus_clkl $bus_clklb] { m4 $x 0 $height }
    up $bus_vbp [expr {$ly + 6.82}]
    up $bus_equ [expr {$ly + 22.0}]
    up $bus_clkl [expr {$ly + 11.97}]
    up $bus_clklb [expr {$ly + 11.97}]
    set vbp_y 22.0
    up [expr {$px + 13.22}] [expr {$py + 17.755}]
    m4 [expr {$px + 13.22}] [expr {$py + 17.755}] $vbp_y
    via3 [expr {$px + 13.22}] $vbp_y
    m3 $vbp_y [expr {$px + 13.22}] $bus_vbp
    via3 $bus_vbp $vbp_y

    # preamp supplies
    foreach x {4.6 14.6 24.6} {
        via2 [expr {$px + $x}] [expr {$py + 0.3}]
        rect metal3 [expr {$px + $x - 0.2}] $vss [expr {$px + $x + 0.2}] [expr {$py + 0.3}]
    }
    foreach x {10.1 19.1} {
        up [expr {$px + $x}] [expr {$py + 18.905}]
        m4 [expr {$px + $x}] [expr {$py + 18.905}] $vdda
        via3 [expr {$px + $x}] $vdda
    }
    # switch ground beside the preamp, clear of the input wire
    via2 [expr {$sx + 1.95}] [expr {$sy + 0.3}]
    m3 [expr {$sy + 0.3}] 4.0 [expr {$sx + 1.95}]
    via3 4.0 [expr {$sy + 0.3}]
    m4 4.0 [expr {$sy + 0.3}] $vss
    via3 4.0 $vss

    # latch supplies at both ends of its rails
    foreach x {0.7 55.7} {
        up [expr {$lx + $x}] [expr {$ly + 30.11}]
        m4 [expr {$lx + $x}] [expr {$ly + 30.11}] $vss
        via3 [expr {$lx + $x}] $vss
    }
    foreach x {1.7 54.7} {
        up [expr {$lx + $x}] [expr {$ly + 0.85}]
        m4 [expr {$lx + $x}] [expr {$ly + 0.85}] $vdda
        via3 [expr {$lx + $x}] $vdda
    }

    # output stage
    lassign $output ox oy
    set bus_vddl [expr {$ox + 1.0}]
    set bus_clksb [expr {$ox + 9.4}]
    foreach x [list $bus_vddl $bus_clksb] { m4 $x 0 $height }
    up $bus_clksb [expr {$oy + 3.0}]
    up $bus_vddl [expr {$oy + 21.98}]
    up [expr {$ox + 18.3}] [expr {$oy + 0.85}]
    m4 [expr {$ox + 18.3}] [expr {$oy + 0.85}] $vdda
    via3 [expr {$ox + 18.3}] $vdda
    up [expr {$ox + 2.0}] [expr {$oy + 17.23}]
    m4 [expr {$ox + 2.0}] [expr {$oy + 17.23}] $vss
    via3 [expr {$ox + 2.0}] $vss

    # summing nodes to the output stage and the trim
    lassign $dac dx dy
    set sp_y 35.0
    set sm_y 36.5
    foreach {net y latch_x output_x dac_x} [list SP $sp_y 26.805 12.4 42.53 SM $sm_y 29.905 6.4 36.14] {
        set x [expr {$lx + $latch_x}]
        up $x [expr {$ly + 29.05}]
        m4 $x [expr {$ly + 29.05}] $y
        via3 $x $y
        m3 $y $x [expr {$dx + $dac_x}]
        foreach {end_x base offset} [list [expr {$ox + $output_x}] $oy 4.9 [expr {$dx + $dac_x}] $dy 4.35] {
            via3 $end_x $y
            m4 $end_x $y [expr {$base + $offset}]
            up $end_x [expr {$base + $offset}]
        }
    }

    # output
    set q_y [expr {$oy + 18.6}]
    via2 [expr {$ox + 12.1}] $q_y
    m3 $q_y [expr {$ox + 12.1}] $right

    # trim bias, connect clock and ground
    set bus_vbn [expr {$dx + 0.8}]
    set bus_trk [expr {$right - 2.0}]
    foreach x [list $bus_vbn $bus_trk] { m4 $x 0 $height }
    up $bus_vbn [expr {$dy + 3.6}]
    via2 [expr {$dx + 49.89}] [expr {$dy + 3.4}]
    m3 [expr {$dy + 3.4}] [expr {$dx + 49.89}] $bus_trk
    via3 $bus_trk [expr {$dy + 3.4}]
    foreach x {2.0 29.0 55.0} {
        via2 [expr {$dx + $x}] [expr {$dy + 0.35}]
        rect metal3 [expr {$dx + $x - 0.2}] $vss [expr {$dx + $x + 0.2}] [expr {$dy + 0.35}]
    }

    # trim magnitude from the far edge, each on its own track
    foreach bit {0 1 2 3 4} x {4.865 6.495 8.955 13.075 20.515} y {16.0 15.0 14.0 13.0 12.0} {
        up [expr {$dx + $x}] [expr {$dy + 4.87}]
        m4 [expr {$dx + $x}] [expr {$dy + 4.87}] $y
        via3 [expr {$dx + $x}] $y
        m3 $y [expr {$dx + $x}] $right
        set mag_y($bit) $y
    }

    # sign shifter: supplies, cascode gate on VDDL, outputs down to the trim
    lassign $level gx gy
    foreach x {2.5 7.0} {
        via2 [expr {$gx + $x}] [expr {$gy + 0.3}]
        via2 [expr {$gx + $x}] [expr {$dy + 21.55}]
        rect metal3 [expr {$gx + $x - 0.2}] [expr {$dy + 21.55}] [expr {$gx + $x + 0.2}] [expr {$gy + 0.3}]
    }
    foreach x {1.5 7.9} {
        via2 [expr {$gx + $x}] [expr {$gy + 14.3}]
        rect metal3 [expr {$gx + $x - 0.2}] [expr {$gy + 14.3}] [expr {$gx + $x + 0.2}] $vdda
    }
    set vddl_y [expr {$gy + 3.3}]
    via2 [expr {$gx + 0.82}] $vddl_y
    via3 $bus_vddl $vddl_y
    up [expr {$gx + 6.0}] [expr {$gy + 11.165}]
    m4 [expr {$gx + 6.0}] [expr {$gy + 11.165}] $vddl_y
    via3 [expr {$gx + 6.0}] $vddl_y
    m3 $vddl_y $bus_vddl [expr {$gx + 6.0}]
    set outb_x [expr {$gx + 5.215}]
    up $outb_x [expr {$gy + 9.8}]
    m4 $outb_x [expr {$gy + 9.8}] [expr {$dy + 3.4}]
    up $outb_x [expr {$dy + 3.4}]
    set out_x [expr {$gx + 6.785}]
    set jog_y 10.0
    up $out_x [expr {$gy + 9.8}]
    m4 $out_x [expr {$gy + 9.8}] $jog_y
    via3 $out_x $jog_y
    m3 $jog_y $out_x [expr {$dx + 47.49}]
    via3 [expr {$dx + 47.49}] $jog_y
    m4 [expr {$dx + 47.49}] $jog_y [expr {$dy + 3.4}]
    up [expr {$dx + 47.49}] [expr {$dy + 3.4}]
    set sign_y [expr {$gy + 5.5}]
    set in_x [expr {$gx + 2.3}]
    up $in_x [expr {$gy + 4.265}]
    m4 $in_x [expr {$gy + 4.265}] $sign_y
    via3 $in_x $sign_y
    m3 $sign_y $in_x $right

    # ports
    set label_y [expr {$height - 3.0}]
    foreach {name x} [list VIN $bus_vin TM $bus_tm TMB $bus_tmb CLKL $bus_clkl CLKLB $bus_clklb CLKSB $bus_clksb \
                          EQU $bus_equ TRK $bus_trk VBP $bus_vbp VBN $bus_vbn VDDL $bus_vddl] {
        pin $name metal4 $x $label_y
    }
    pin TAP metal3 0.2 $tap_y
    pin Q metal3 [expr {$right - 0.2}] $q_y
    pin SIGN metal3 [expr {$right - 0.2}] $sign_y
    foreach bit {0 1 2 3 4} {
        pin MAG$bit metal3 [expr {$right - 0.2}] $mag_y($bit)
    }
    pin VDDA metal3 0.5 $vdda
    pin VSS metal3 0.5 $vss

    puts "slice drawn"
}
