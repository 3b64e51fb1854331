namespace eval letra::letra_preamp {}
namespace eval letra::letra_trim_switch {
    namespace path ::letra::letra_preamp
}
namespace eval letra::letra_level_up {
    namespace path ::letra::letra_preamp
}

# shared drawing helpers

proc letra::letra_preamp::start_cell {name} {
    if {[cellname list exists $name] == 0} {
        cellname create $name
    }
    load $name -silent
    units microns
    box values -1000 -1000 1000 1000
    select area
    delete
    select clear
    box values 0 0 0 0
}

proc letra::letra_preamp::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# places a kit device with its cell origin at (x, y) and names it
proc letra::letra_preamp::device {name type x y params {orient 0}} {
    set parameters [dict merge [sg13g2::${type}_defaults] $params]
    set parameters [sg13g2::${type}_check $parameters]
    set def ${type}_[magic::get_gencell_hash $parameters]
    if {[cellname list exists $def] == 0} {
        box values 0 0 0 0
        magic::gencell sg13g2::$type letra_scratch_instance {*}$parameters
        select cell letra_scratch_instance
        delete
    }
    box values $x $y $x $y
    set instance [getcell $def $orient child 0 0 parent $x $y]
    select cell $instance
    identify $name
    select clear
    return $name
}

# centre of a device terminal label
proc letra::letra_preamp::pin {instance label} {
    goto $instance/$label
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# half sizes of the metal around the cut; 0.105 leaves the minimum on that side
proc letra::letra_preamp::via1 {x y {half_x 0.155} {half_y 0.155}} {
    rect metal1 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect metal2 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# row of vias between metal1 and metal2 along a strip already drawn on both
proc letra::letra_preamp::via1_row {x1 y1 x2 y2} {
    rect via1 $x1 $y1 $x2 $y2
}

# the via sits off the pad centre, which is kept on plain metal2 for the label
proc letra::letra_preamp::pad {name x y {via_dx none} {via_dy 0}} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    if {$via_dx ne "none"} {
        via1 [expr {$x + $via_dx}] [expr {$y + $via_dy}]
    }
    box values $x $y $x $y
    label $name FreeSans 0.2 0 0 0 c metal2
    port make
}

# tap strip with contacts and metal1 on top; kind is psd, nsd, hvpsd or hvnsd
proc letra::letra_preamp::tap {kind x1 y1 x2 y2} {
    set contact [string map {sd sc} $kind]
    rect $kind $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# trim switch

proc letra::letra_trim_switch::draw {} {
    start_cell letra_trim_switch

    set nmos {w 1 l 0.45 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
    device xss sg13_hv_nmos 1.2 1.65 $nmos
    device xsh sg13_hv_nmos 2.63 1.65 $nmos

    lassign [pin xss D] vin_x sd_y
    lassign [pin xss S] in_left
    lassign [pin xsh D] in_right
    lassign [pin xsh S] tap_x
    lassign [pin xss G] tmb_x gate_y
    lassign [pin xsh G] tm_x

    # substrate tie
    tap psd 0.3 0.15 3.6 0.45
    rect metal1 0.3 0.1 3.6 0.5
    rect metal2 0 0 3.9 0.6
    via1_row 0.4 0.2 1.5 0.4
    via1_row 2.4 0.2 3.5 0.4
    pad VSS 1.95 0.3

    # source and drain pads
    rect metal1 [expr {$in_left - 0.13}] [expr {$sd_y - 0.2}] [expr {$in_right + 0.13}] [expr {$sd_y + 0.2}]
    pad VIN $vin_x $sd_y 0 -0.145
    pad IN [expr {($in_left + $in_right) / 2.0}] $sd_y 0.145 0
    pad TAP $tap_x $sd_y 0 -0.145

    # gate pads
    set pad_y [expr {$gate_y + 0.8}]
    foreach {name x} [list TMB $tmb_x TM $tm_x] {
        rect metal1 [expr {$x - 0.155}] [expr {$gate_y - 0.08}] [expr {$x + 0.155}] $pad_y
        pad $name $x $pad_y 0 -0.145
    }
}

# preamplifier

proc letra::letra_preamp::draw {} {
    start_cell letra_preamp

    set xc 14.6
    set width [expr {2 * $xc}]
    set pair_y 7.515
    set follower_y [expr {$pair_y + 0.5}]
    set supply_y 15.555
    set bus_y 4.3

    set hv {guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0}
    set pair [dict merge $hv {w 5 l 0.5 nf 4 conn_gates 1}]
    set dummy [dict merge $hv {w 5 l 0.5 nf 1}]
    set follower [dict merge $hv {w 4 l 0.5 nf 1}]
    set sink [dict merge $hv {w 5 l 1 nf 2 conn_gates 1}]
    set tail [dict merge $hv {w 5 l 1 nf 6 conn_gates 1}]

    # substrate ties and resistors
    tap psd 0.3 0.15 [expr {$width - 0.3}] 0.45
    tap psd 0.3 3.45 [expr {$width - 0.3}] 3.75
    rect metal1 0.3 0.1 [expr {$width - 0.3}] 0.5
    rect metal1 0.3 3.4 [expr {$width - 0.3}] 3.8
    rect metal1 0.3 0.1 0.6 3.8
    rect metal1 [expr {$width - 0.6}] 0.1 [expr {$width - 0.3}] 3.8
    rect metal2 0 0 $width 0.6
    set rail_pads [list 4.6 $xc [expr {$width - 4.6}]]
    set start 0.4
    foreach x $rail_pads {
        via1_row $start 0.2 [expr {$x - 0.45}] 0.4
        pad VSS $x 0.3
        set start [expr {$x + 0.45}]
    }
    via1_row $start 0.2 [expr {$width - 0.4}] 0.4

    set resistor {w 0.5 l 26 bar 0 guard 0 vias 0}
    device xrm rppd $xc 2.6 $resistor 90
    device xrp rppd $xc 1.3 $resistor 90
    foreach name {xrm xrp} {
        foreach terminal {R1 R2} {
            lassign [pin $name $terminal] x y
            rect metal1 [expr {$x - 0.155}] [expr {$y - 0.23}] [expr {$x + 0.155}] [expr {$y + 0.23}]
            set head($name,[expr {$x < $xc ? "left" : "right"}]) [list $x $y]
        }
    }
    lassign $head(xrm,left) outm_x outm_y
    lassign $head(xrp,right) outp_x outp_y
    lassign $head(xrm,right) x y
    rect metal1 [expr {$x - 0.155}] $y [expr {$x + 0.155}] 3.5
    lassign $head(xrp,left) x y
    rect metal1 [expr {$x - 0.155}] 0.4 [expr {$x + 0.155}] $y

    # output buses down to the resistor heads
    via1 $outm_x $outm_y
    via1 $outp_x $outp_y
    rect metal2 [expr {$outm_x - 0.155}] $outm_y [expr {$outm_x + 0.155}] $bus_y
    rect metal2 [expr {$outp_x - 0.155}] $outp_y [expr {$outp_x + 0.155}] $bus_y

    # the two halves mirror about xc
    foreach side {-1 1} index {1 2} gate_net {IN TAP} out_net {OUTM OUTP} out_x [list $outm_x $outp_x] {
        set orient [expr {$side < 0 ? 0 : "h"}]
        set pair_x [expr {$xc + $side * 4.82}]
        set inner_x [expr {$xc + $side * 2.11}]
        set outer_x [expr {$xc + $side * 7.53}]
        set tap_x [expr {$xc + $side * 8.485}]
        set follower_x [expr {$xc + $side * 11.61}]
        set follower_tap_x [expr {$xc + $side * 10.655}]
        set sink_x [expr {$xc + $side * 6.32}]

        device xm$index sg13_hv_pmos $pair_x $pair_y $pair
        device xd${index}a sg13_hv_pmos $outer_x $pair_y $dummy
        device xd${index}b sg13_hv_pmos $inner_x $pair_y $dummy
        device xf$index sg13_hv_pmos $follower_x $follower_y $follower $orient
        device xs$index sg13_hv_pmos $sink_x $supply_y $sink

        # pair well; the tap is short and the well steps in above it
        set edge_in [expr {$xc + $side * 0.9}]
        set edge_body [expr {$xc + $side * 8.74}]
        set edge_tap [expr {$xc + $side * 9.26}]
        rect nwell [expr {min($edge_in, $edge_body)}] [expr {$pair_y - 3.215}] [expr {max($edge_in, $edge_body)}] [expr {$pair_y + 3.025}]
        rect nwell [expr {min($edge_body, $edge_tap)}] [expr {$pair_y - 3.215}] [expr {max($edge_body, $edge_tap)}] [expr {$pair_y - 0.68}]
        tap hvnsd [expr {$tap_x - 0.155}] [expr {$pair_y - 2.595}] [expr {$tap_x + 0.155}] [expr {$pair_y - 1.3}]
        box values $tap_x [expr {$pair_y - 1.95}] $tap_x [expr {$pair_y - 1.95}]
        label W$index FreeSans 0.1 0 0 0 c metal1

        # dummies tied to the well
        foreach x [list $outer_x $inner_x] {
            rect metal1 [expr {$x - 0.57}] [expr {$pair_y + 2.2}] [expr {$x + 0.57}] [expr {$pair_y + 2.705}]
        }
        set strap_y [expr {$pair_y - 1.0}]
        set strap_end [expr {$inner_x + $side * 0.44}]
        rect metal2 [expr {min($tap_x, $strap_end) - 0.155}] [expr {$strap_y - 0.155}] [expr {max($tap_x, $strap_end) + 0.155}] [expr {$strap_y + 0.155}]
        foreach x [list $tap_x [expr {$outer_x - $side * 0.44}] $strap_end] {
            via1 $x $strap_y
        }

        # follower well, stepped the same way round its tap by the source
        set edge_tap [expr {$xc + $side * 9.88}]
        set edge_body [expr {$xc + $side * 10.4}]
        set edge_out [expr {$xc + $side * 12.82}]
        rect nwell [expr {min($edge_body, $edge_out)}] [expr {$follower_y - 2.715}] [expr {max($edge_body, $edge_out)}] [expr {$follower_y + 2.525}]
        rect nwell [expr {min($edge_tap, $edge_body)}] [expr {$follower_y - 2.715}] [expr {max($edge_tap, $edge_body)}] [expr {$follower_y - 0.18}]
        tap hvnsd [expr {$follower_tap_x - 0.155}] [expr {$follower_y - 2.095}] [expr {$follower_tap_x + 0.155}] [expr {$follower_y - 0.8}]
        box values $follower_tap_x [expr {$follower_y - 1.45}] $follower_tap_x [expr {$follower_y - 1.45}]
        label W$index FreeSans 0.1 0 0 0 c metal1
        set link_y [expr {$pair_y - 1.5}]
        set source_x [expr {$follower_x - $side * 0.44}]
        rect metal1 [expr {min($source_x, $tap_x) - 0.155}] [expr {$link_y - 0.2}] [expr {max($source_x, $tap_x) + 0.155}] [expr {$link_y + 0.2}]
        set drain_x [expr {$follower_x + $side * 0.44}]
        rect metal1 [expr {$drain_x - 0.13}] 3.5 [expr {$drain_x + 0.13}] [expr {$follower_y - 1.9}]

        # gate line from the pair to the follower
        set gate_y [expr {$pair_y + 2.625}]
        set gate_via_x [expr {$pair_x + $side * 1.32}]
        via1 $gate_via_x $gate_y 0.155 0.105
        via1 $follower_x $gate_y 0.25 0.105
        rect metal2 [expr {min($gate_via_x, $follower_x) - 0.155}] [expr {$gate_y - 0.155}] [expr {max($gate_via_x, $follower_x) + 0.155}] [expr {$gate_y + 0.155}]
        pad $gate_net [expr {$xc + $side * 9.57}] $gate_y

        # drains down to the output bus
        foreach dx {-1.76 0 1.76} {
            set x [expr {$pair_x + $dx}]
            rect metal1 [expr {$x - 0.13}] $bus_y [expr {$x + 0.13}] [expr {$pair_y - 2.4}]
            via1 $x $bus_y
        }
        set far_x [expr {$pair_x - $side * 1.76}]
        rect metal2 [expr {min($out_x, $far_x) - 0.155}] [expr {$bus_y - 0.155}] [expr {max($out_x, $far_x) + 0.155}] [expr {$bus_y + 0.155}]
        pad $out_net [expr {$xc + $side * 8.6}] $bus_y

        # sources onto the common source strap
        foreach dx {-0.88 0.88} {
            via1 [expr {$pair_x + $dx}] [expr {$pair_y + 1.6}]
        }

        # sink drains down to the pair well tap
        set bar_y [expr {$supply_y - 2.97}]
        foreach dx {-1.38 1.38} {
            set x [expr {$sink_x + $dx}]
            rect metal1 [expr {$x - 0.13}] [expr {$bar_y - 0.13}] [expr {$x + 0.13}] [expr {$supply_y - 2.4}]
        }
        set x [expr {$sink_x - $side * 1.38}]
        rect metal1 [expr {min($x, $tap_x) - 0.155}] [expr {$bar_y - 0.13}] [expr {max($x, $tap_x) + 0.155}] [expr {$bar_y + 0.13}]
        rect metal1 [expr {$tap_x - 0.155}] [expr {$pair_y - 1.5}] [expr {$tap_x + 0.155}] [expr {$bar_y + 0.13}]
        rect metal1 [expr {$sink_x - 1.51}] [expr {$bar_y - 0.13}] [expr {$sink_x + 1.51}] [expr {$bar_y + 0.13}]

        # sink gate to the tail gate
        rect metal1 [expr {min($sink_x + $side * 1.38, $xc + $side * 4.14)}] [expr {$supply_y + 2.545}] [expr {max($sink_x + $side * 1.38, $xc + $side * 4.14)}] [expr {$supply_y + 2.705}]
    }

    # common source strap and its riser to the tail drain
    rect metal2 [expr {$xc - 5.855}] [expr {$pair_y + 1.445}] [expr {$xc + 5.855}] [expr {$pair_y + 1.755}]
    rect metal2 [expr {$xc - 0.155}] [expr {$pair_y + 1.6}] [expr {$xc + 0.155}] [expr {$supply_y - 1.5}]

    # supply row
    device xmt sg13_hv_pmos $xc $supply_y $tail
    rect nwell [expr {$xc - 8.47}] [expr {$supply_y - 3.215}] [expr {$xc + 8.47}] [expr {$supply_y + 4.02}]
    tap hvnsd [expr {$xc - 7.85}] [expr {$supply_y + 3.1}] [expr {$xc + 7.85}] [expr {$supply_y + 3.4}]
    rect metal1 [expr {$xc - 7.85}] [expr {$supply_y + 3.05}] [expr {$xc + 7.85}] [expr {$supply_y + 3.45}]
    set rail_y [expr {$supply_y + 3.35}]
    rect metal2 [expr {$xc - 7.85}] [expr {$supply_y + 3.05}] [expr {$xc + 7.85}] [expr {$supply_y + 3.65}]
    set start [expr {$xc - 7.75}]
    foreach x [list [expr {$xc - 4.5}] [expr {$xc + 4.5}]] {
        via1_row $start [expr {$supply_y + 3.15}] [expr {$x - 0.45}] [expr {$supply_y + 3.35}]
        pad VDDA $x $rail_y
        set start [expr {$x + 0.45}]
    }
    via1_row $start [expr {$supply_y + 3.15}] [expr {$xc + 7.75}] [expr {$supply_y + 3.35}]

    rect metal2 [expr {$xc - 4.295}] [expr {$supply_y - 1.655}] [expr {$xc + 4.295}] [expr {$supply_y - 1.345}]
    foreach dx {-4.14 -1.38 1.38 4.14} {
        via1 [expr {$xc + $dx}] [expr {$supply_y - 1.5}]
    }
    foreach dx {-6.32 -2.76 0 2.76 6.32} {
        set x [expr {$xc + $dx}]
        via1 $x [expr {$supply_y + 1.6}]
        rect metal2 [expr {$x - 0.155}] [expr {$supply_y + 1.6}] [expr {$x + 0.155}] [expr {$supply_y + 3.05}]
    }

    # bias pad beside the tail gate
    set gate_y [expr {$supply_y + 2.625}]
    via1 [expr {$xc - 0.69}] $gate_y 0.155 0.105
    rect metal2 [expr {$xc - 1.38}] [expr {$gate_y - 0.205}] [expr {$xc - 0.535}] [expr {$gate_y + 0.105}]
    pad VBP [expr {$xc - 1.38}] [expr {$supply_y + 2.2}]
}

# level shifter

proc letra::letra_level_up::draw {} {
    start_cell letra_level_up

    set xc 6.0
    set width 9.3
    set base {guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0}
    set input [dict merge $base {w 3 l 0.13 nf 2 conn_gates 1}]
    set cascode [dict merge $base {w 6 l 0.45 nf 2 conn_gates 1}]
    set load_top [dict merge $base {w 1.5 l 0.45 nf 1}]
    set load_bottom [dict merge $base {w 1.5 l 0.45 nf 1 topc 0 botc 1}]

    # ground rail and substrate tie
    tap psd 0.3 0.15 [expr {$width - 0.3}] 0.45
    rect metal1 0.3 0.1 [expr {$width - 0.3}] 0.5
    rect metal2 0 0 $width 0.6
    via1_row 0.4 0.2 2.05 0.4
    pad VSS 2.5 0.3
    via1_row 2.95 0.2 6.55 0.4
    pad VSS 7.0 0.3
    via1_row 7.45 0.2 [expr {$width - 0.4}] 0.4

    # input inverter
    device xip sg13_lv_pmos [expr {$xc - 4.41}] 2.995 [dict merge $base {w 2 l 0.13 nf 1}] h
    device xin sg13_lv_nmos [expr {$xc - 2.98}] 3.495 [dict merge $base {w 1 l 0.13 nf 1}]
    rect nwell [expr {$xc - 5.575}] 1.59 [expr {$xc - 3.695}] 4.21
    tap nsd [expr {$xc - 5.335}] 1.9 [expr {$xc - 5.025}] 3.9
    rect metal1 [expr {$xc - 5.335}] 2.0 [expr {$xc - 4.535}] 2.3
    pad VDDL [expr {$xc - 5.18}] 3.3 0 -0.145
    rect metal1 [expr {$xc - 4.285}] 3.2 [expr {$xc - 3.105}] 3.6
    rect metal1 [expr {$xc - 2.855}] 0.4 [expr {$xc - 2.595}] 3.0

    # input pair
    device xl1 sg13_lv_nmos [expr {$xc - 1.615}] 2.495 $input
    device xl2 sg13_lv_nmos [expr {$xc + 1.615}] 2.495 $input

    # input sources down to the tie
    foreach x [list -2.125 -1.105 1.105 2.125] {
        rect metal1 [expr {$xc + $x - 0.13}] 0.4 [expr {$xc + $x + 0.13}] 1.0
    }

    # input line to the inverter and the left gate
    rect metal1 [expr {$xc - 4.41}] 4.04 [expr {$xc - 2.125}] 4.2
    via1 [expr {$xc - 3.7}] 4.12 0.155 0.105
    pad IN [expr {$xc - 3.7}] 4.265

    # inverted input under the pair to the right gate
    via1 [expr {$xc - 4.155}] 2.4
    rect metal2 [expr {$xc - 4.155}] 2.245 [expr {$xc + 2.905}] 2.555
    rect metal2 [expr {$xc + 2.595}] 2.245 [expr {$xc + 2.905}] 4.12
    rect metal1 [expr {$xc + 2.125}] 4.04 [expr {$xc + 2.905}] 4.2
    via1 [expr {$xc + 2.75}] 4.12 0.155 0.105

    # cascodes
    device xc1 sg13_hv_nmos [expr {$xc - 1.615}] 7.895 $cascode
    device xc2 sg13_hv_nmos [expr {$xc + 1.615}] 7.895 $cascode

    # input drains up to the cascode sources, cascode drains strapped
    foreach side {-1 1} {
        set x [expr {$xc + $side * 1.615}]
        via1 $x 3.6
        via1 $x 5.3
        rect metal2 [expr {$x - 0.155}] 3.6 [expr {$x + 0.155}] 5.3
        foreach dx {-0.83 0.83} {
            via1 [expr {$x + $dx}] 9.5
        }
        rect metal2 [expr {$x - 0.985}] 9.345 [expr {$x + 0.985}] 9.655
    }

    # cascode gates
    rect metal1 [expr {$xc - 0.785}] 10.94 [expr {$xc + 0.785}] 11.1
    via1 $xc 11.02 0.155 0.105
    pad VCAS $xc 11.165

    # cross-coupled loads
    device xp1 sg13_hv_pmos [expr {$xc - 1.2}] 12.695 $load_bottom h
    device xp2 sg13_hv_pmos [expr {$xc + 1.2}] 12.885 $load_top

    # supply well, tie and rail
    rect nwell [expr {$xc - 2.385}] 11.42 [expr {$xc + 2.385}] 15.04
    tap hvnsd [expr {$xc - 1.765}] 14.12 [expr {$xc + 1.765}] 14.42
    rect metal1 [expr {$xc - 1.765}] 14.07 [expr {$xc + 1.765}] 14.47
    rect metal2 0 14.0 $width 14.6
    via1_row [expr {$xc - 1.665}] 14.17 [expr {$xc + 1.665}] 14.37
    pad VDDA 1.5 14.3
    pad VDDA 7.9 14.3

    # load sources
    rect metal1 [expr {$xc - 1.745}] 13.4 [expr {$xc - 1.485}] 14.1
    via1 [expr {$xc + 1.615}] 12.8
    rect metal2 [expr {$xc + 1.46}] 12.8 [expr {$xc + 1.77}] 14.1

    # cross connections: OUTB over the top, OUT underneath
    rect metal1 [expr {$xc - 0.915}] 13.4 [expr {$xc - 0.655}] 13.84
    rect metal1 [expr {$xc - 0.915}] 13.68 [expr {$xc + 1.2}] 13.84
    rect metal1 [expr {$xc + 0.655}] 11.74 [expr {$xc + 0.915}] 12.2
    rect metal1 [expr {$xc - 1.2}] 11.74 [expr {$xc + 0.915}] 11.9

    # load drains down to the cascode drains
    foreach side {-1 1} {
        set x [expr {$xc + $side * 0.785}]
        via1 $x 12.5
        rect metal2 [expr {$x - 0.155}] 9.5 [expr {$x + 0.155}] 12.5
    }
    pad OUTB [expr {$xc - 0.785}] 9.8
    pad OUT [expr {$xc + 0.785}] 9.8
}

# public entries; they leave the caller's units as they were

proc letra::draw_letra_trim_switch {} {
    set units [units]
    letra::letra_trim_switch::draw
    units {*}$units
}

proc letra::draw_letra_preamp {} {
    set units [units]
    letra::letra_preamp::draw
    units {*}$units
}

proc letra::draw_letra_level_up {} {
    set units [units]
    letra::letra_level_up::draw
    units {*}$units
}

namespace eval letra::letra_latch {}
namespace eval letra::letra_slice_output {
    namespace path ::letra::letra_latch
}

# shared drawing helpers

proc letra::letra_latch::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc letra::letra_latch::via {x y {m1 {0.15 0.15}} {m2 {0.15 0.15}}} {
    lassign $m1 ax ay
    lassign $m2 bx by
    rect m1 [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x + $ax}] [expr {$y + $ay}]
    rect m2 [expr {$x - $bx}] [expr {$y - $by}] [expr {$x + $bx}] [expr {$y + $by}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc letra::letra_latch::device {type name x y params} {
    box $x $y $x $y
    set base {guard 0 viasrc 0 viadrn 0 viagate 0}
    magic::gencell sg13g2::$type $name {*}[dict merge [sg13g2::${type}_defaults] $base $params]
}

# contact column k of a device placed at x (pmos carries its 0.62 well margin)
proc letra::letra_latch::pcol {x l k} {
    return [expr {$x + 0.77 + $k * ($l + 0.38)}]
}

proc letra::letra_latch::ncol {x l k} {
    return [expr {$x + 0.15 + $k * ($l + 0.38)}]
}

proc letra::letra_latch::tap {type x1 y1 x2 y2} {
    set diff [dict get {n hvnsd p hvpsd nl nsd pl psd} $type]
    set cont [dict get {n hvnsc p hvpsc nl nsc pl psc} $type]
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc letra::letra_latch::pin {name x y {layer metal2}} {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    box [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# horizontal resistor centred at cx cy; heads sit at cx -/+ 12.49
# magic writes no EXTBlock for rppd, so the gds needs it added after writing
proc letra::letra_latch::resistor {name cx cy} {
    box [expr {$cx - 13.24}] [expr {$cy - 1.06}] [expr {$cx - 13.24}] [expr {$cy - 1.06}]
    magic::gencell sg13g2::rppd $name {*}[dict merge [sg13g2::rppd_defaults] {w 1 l 24.5 bar 0}]
    select cell $name
    rotate 90
    select clear
}

proc letra::draw_letra_latch {} {
    letra::letra_latch::draw
}

proc letra::letra_latch::draw {} {
    units microns
    load letra_latch -silent
    box 0 0 0 0

    set xc 28.355
    set pw 0.62

    # well and ties
    set nx1 [expr {$xc - 17.95}]
    set nx2 [expr {$xc + 17.95}]
    rect nwell $nx1 0 $nx2 26.03
    tap n [expr {$nx1 + $pw}] 0.62 [expr {$nx2 - $pw}] 1.08
    tap n [expr {$nx1 + $pw}] 24.95 [expr {$nx2 - $pw}] 25.41
    rect m1 [expr {$nx1 + $pw}] 0.67 [expr {$nx2 - $pw}] 1.03
    rect m1 [expr {$nx1 + $pw}] 25.0 [expr {$nx2 - $pw}] 25.36

    # supply rail
    rect m2 0.2 0.55 [expr {2 * $xc - 0.2}] 1.15
    for {set x [expr {$nx1 + 1.0}]} {$x < $nx2 - 0.9} {set x [expr {$x + 1.0}]} {
        via $x 0.85
    }

    # tail
    set xt [expr {$xc - 17.33}]
    device sg13_hv_pmos xmt $xt 0.98 {w 5 l 1 nf 24 topc 1 botc 0 conn_gates 1}
    for {set k 0} {$k <= 24} {incr k} {
        set x [pcol $xt 1 $k]
        if {$k % 2} {
            rect m1 [expr {$x - 0.13}] 0.9 [expr {$x + 0.13}] 1.7
        } else {
            via $x 6.25
            via $x 7.35
            rect m2 [expr {$x - 0.15}] 6.1 [expr {$x + 0.15}] 7.5
        }
    }
    set tlx1 [expr {[pcol $xt 1 0] - 0.15}]
    set tlx2 [expr {[pcol $xt 1 24] + 0.15}]
    rect m1 $tlx1 7.15 $tlx2 7.55

    # bias input
    set xv [expr {$xt - 0.3}]
    rect m1 $xv 6.74 [pcol $xt 1 0] 6.90
    via $xv 6.82
    pin VBP $xv 6.82

    # clock switches
    set xa [expr {$xc - 1.6}]
    set xb [expr {$xc + 3.4}]
    device sg13_hv_pmos xsa $xa 7.13 {w 4 l 0.45 nf 2 topc 1 botc 0 conn_gates 1}
    device sg13_hv_pmos xsb $xb 7.13 {w 4 l 0.45 nf 2 topc 1 botc 0 conn_gates 1}
    foreach x0 [list $xa $xb] {
        foreach k {0 2} {
            set x [pcol $x0 0.45 $k]
            rect m1 [expr {$x - 0.13}] 7.35 [expr {$x + 0.13}] 7.9
        }
        via [pcol $x0 0.45 1] 8.5
    }
    set yg 11.97
    set xl [expr {$xa + 0.77 - 2.0}]
    rect m1 $xl [expr {$yg - 0.08}] [pcol $xa 0.45 0] [expr {$yg + 0.08}]
    via $xl $yg
    pin CLKL $xl $yg
    set xr [expr {[pcol $xb 0.45 2] + 2.0}]
    rect m1 [pcol $xb 0.45 2] [expr {$yg - 0.08}] $xr [expr {$yg + 0.08}]
    via $xr $yg
    pin CLKLB $xr $yg

    # input pair and its dummies
    # each dummy ties gate, source and drain to the well through a local tap
    set ya 11.93
    set xm [expr {$xc - 1.65}]
    device sg13_hv_pmos xma $xm $ya {w 4 l 0.5 nf 2 topc 1 botc 0 conn_gates 0}
    device sg13_hv_pmos xdal [expr {$xc - 3.43}] $ya {w 4 l 0.5 nf 1 topc 1 botc 0}
    device sg13_hv_pmos xdar [expr {$xc + 1.01}] $ya {w 4 l 0.5 nf 1 topc 1 botc 0}
    set yv [expr {$ya + 2.62}]
    foreach k {0 1 2} {
        via [pcol $xm 0.5 $k] $yv
    }
    set ypad [expr {$ya + 4.62 + 0.22}]
    foreach side {-1 1} {
        set x0 [expr {$side < 0 ? $xc - 3.43 : $xc + 1.01}]
        set d0 [pcol $x0 0.5 0]
        set d1 [pcol $x0 0.5 1]
        set g [expr {($d0 + $d1) / 2.0}]
        via $d0 $yv
        via $d1 $yv
        rect m1 [expr {$g - 0.15}] [expr {$ypad - 0.08}] [expr {$g + 0.15}] [expr {$ypad + 0.5}]
        via $g [expr {$ypad + 0.35}]
        set tx [expr {$side < 0 ? $d0 - 0.88 : $d1 + 0.88}]
        tap n [expr {$tx - 0.23}] [expr {$ya + 1.62}] [expr {$tx + 0.23}] [expr {$ya + 3.62}]
        via $tx $yv
        set px1 [expr {min($tx, $d0) - 0.2}]
        set px2 [expr {max($tx, $d1) + 0.2}]
        rect m2 $px1 [expr {$yv - 0.2}] $px2 [expr {$ypad + 0.5}]
    }

    # output spines and the pair's tail node
    set xs [pcol $xm 0.5 0]
    set xn [pcol $xm 0.5 2]
    rect m2 [expr {$xc - 0.1}] 8.4 [expr {$xc + 0.1}] $yv

    # inputs: both leave towards the equaliser on the left
    set gm [expr {$xc - 0.44}]
    set gp [expr {$xc + 0.44}]
    set xei 7.5
    rect m1 [expr {$gm - 0.1}] [expr {$ypad - 0.08}] [expr {$gm + 0.1}] 17.75
    rect m1 [expr {$xei + 0.85}] 17.55 [expr {$gm + 0.1}] 17.75
    rect m1 [expr {$gp - 0.1}] [expr {$ypad - 0.08}] [expr {$gp + 0.1}] 18.15
    rect m1 [expr {$xei + 0.02}] 17.95 [expr {$gp + 0.1}] 18.15

    # cross-coupled pair and its dummies
    set yb 18.48
    set x1 [expr {$xc - 4.97}]
    set x2 [expr {$xc + 0.11}]
    device sg13_hv_pmos xmb1 $x1 $yb {w 4 l 0.45 nf 4 topc 1 botc 0 conn_gates 1}
    device sg13_hv_pmos xmb2 $x2 $yb {w 4 l 0.45 nf 4 topc 1 botc 0 conn_gates 1}
    device sg13_hv_pmos xdbl [expr {$xc - 6.70}] $yb {w 4 l 0.45 nf 1 topc 1 botc 0}
    device sg13_hv_pmos xdbr [expr {$xc + 4.33}] $yb {w 4 l 0.45 nf 1 topc 1 botc 0}
    set ytb 18.65
    rect m1 [expr {[pcol $x1 0.45 0] - 0.13}] [expr {$ytb - 0.15}] [expr {$xb + 1.6 + 0.15}] [expr {$ytb + 0.15}]
    foreach x0 [list $x1 $x2] {
        foreach k {0 2 4} {
            set x [pcol $x0 0.45 $k]
            rect m1 [expr {$x - 0.13}] $ytb [expr {$x + 0.13}] [expr {$yb + 0.8}]
        }
    }
    via [expr {$xb + 1.6}] $ytb
    rect m2 [expr {$xb + 1.5}] 8.4 [expr {$xb + 1.7}] $ytb

    set yl [expr {$yb + 1.0}]
    foreach k {1 3} {
        via [pcol $x1 0.45 $k] $yl
        via [pcol $x2 0.45 $k] $yl
    }
    rect m2 [expr {[pcol $x1 0.45 1] - 0.15}] [expr {$yl - 0.15}] [expr {$xs + 0.13}] [expr {$yl + 0.15}]
    rect m2 [expr {$xn - 0.13}] [expr {$yl - 0.15}] [expr {[pcol $x2 0.45 3] + 0.15}] [expr {$yl + 0.15}]

    set ybar [expr {$yb + 4.62 + 0.22}]
    foreach x0 [list [expr {$xc - 6.70}] [expr {$xc + 4.33}]] {
        set d0 [pcol $x0 0.45 0]
        set d1 [pcol $x0 0.45 1]
        set g [expr {($d0 + $d1) / 2.0}]
        via $d0 [expr {$yb + 2.62}]
        via $d1 [expr {$yb + 2.62}]
        rect m1 [expr {$g - 0.15}] [expr {$ybar - 0.08}] [expr {$g + 0.15}] [expr {$ybar + 0.5}]
        via $g [expr {$ybar + 0.35}]
        via $g 25.18
        rect m2 [expr {$d0 - 0.2}] [expr {$yb + 2.4}] [expr {$d1 + 0.2}] 25.4
    }

    # cross coupling
    set c1 [pcol $x1 0.45 2]
    set c2 [pcol $x2 0.45 2]
    rect m1 [expr {$c1 - 0.1}] [expr {$ybar - 0.08}] [expr {$c1 + 0.1}] [expr {$ybar + 0.58}]
    rect m1 [expr {$c1 - 0.1}] [expr {$ybar + 0.38}] [expr {$xn + 0.15}] [expr {$ybar + 0.58}]
    via $xn [expr {$ybar + 0.48}]
    rect m1 [expr {$c2 - 0.1}] [expr {$ybar - 0.08}] [expr {$c2 + 0.1}] [expr {$ybar + 1.08}]
    rect m1 [expr {$xs - 0.15}] [expr {$ybar + 0.88}] [expr {$c2 + 0.1}] [expr {$ybar + 1.08}]
    via $xs [expr {$ybar + 0.98}]

    # loads and equaliser
    set yr 29.05
    set rc [expr {$xc - 1.265 - 13.39}]
    resistor xrp $rc $yr
    resistor xrm [expr {2 * $xc - $rc}] $yr
    device sg13_hv_nmos xes [expr {$xc - 0.565}] 26.68 {w 4 l 0.45 nf 1 topc 0 botc 1}
    set ye 27.75
    via [expr {$xc - 0.415}] $ye
    via [expr {$xc + 0.415}] $ye
    rect m2 [expr {$xs - 0.13}] [expr {$ye - 0.15}] [expr {$xc - 0.415}] [expr {$ye + 0.15}]
    rect m2 [expr {$xc + 0.415}] [expr {$ye - 0.15}] [expr {$xn + 0.13}] [expr {$ye + 0.15}]
    set hx [expr {$rc + 12.49}]
    rect m2 [expr {$hx - 0.185}] [expr {$yr - 0.3}] [expr {$xs + 0.13}] [expr {$yr + 0.3}]
    rect m2 [expr {$xn - 0.13}] [expr {$yr - 0.3}] [expr {2 * $xc - $hx + 0.185}] [expr {$yr + 0.3}]
    rect m2 [expr {$xs - 0.13}] [expr {$yv - 0.15}] [expr {$xs + 0.13}] [expr {$yr + 0.3}]
    rect m2 [expr {$xn - 0.13}] [expr {$yv - 0.15}] [expr {$xn + 0.13}] [expr {$yr + 0.3}]
    pin SP [expr {$xc - 1.55}] $yr
    pin SM [expr {$xc + 1.55}] $yr

    # ground rail over the top of the guard rings
    set ytop [expr {$yr + 1.06}]
    rect m2 0.2 [expr {$ytop - 0.3}] [expr {2 * $xc - 0.2}] [expr {$ytop + 0.3}]
    foreach r [list $rc [expr {2 * $xc - $rc}]] {
        for {set x [expr {$r - 12.5}]} {$x <= $r + 12.6} {set x [expr {$x + 1.0}]} {
            via $x $ytop
        }
    }
    foreach x [list [expr {$rc - 12.49}] [expr {2 * $xc - $rc + 12.49}]] {
        rect m2 [expr {$x - 0.185}] $yr [expr {$x + 0.185}] $ytop
    }

    # equaliser gates
    set yq 26.53
    rect m1 [expr {$xei + 0.465}] [expr {$yq - 0.1}] [expr {$xc + 0.205}] [expr {$yq + 0.1}]
    rect m1 [expr {$xc - 0.205}] [expr {$yq - 0.1}] [expr {$xc + 0.205}] 26.91
    device sg13_hv_nmos xei $xei 16.13 {w 1 l 0.45 nf 1 topc 0 botc 1}
    set eg [expr {$xei + 0.565}]
    via $eg $yq
    via $eg 15.75
    rect m1 [expr {$eg - 0.15}] 15.6 [expr {$eg + 0.15}] 16.36
    rect m2 [expr {$eg - 0.15}] 15.6 [expr {$eg + 0.15}] $yq
    rect m1 [expr {$xei + 0.02}] 16.57 [expr {$xei + 0.28}] 18.15
    rect m1 [expr {$xei + 0.85}] 16.57 [expr {$xei + 1.11}] 17.75
    pin EQU $eg 22.0
    via [expr {$xei + 2.0}] 17.65 {0.15 0.11}
    pin INM [expr {$xei + 2.0}] 17.65
    via [expr {$xei - 1.0}] 18.05
    pin INP [expr {$xei - 1.0}] 18.05
    rect m1 [expr {$xei - 1.15}] 17.95 [expr {$xei + 0.28}] 18.15

    # supplies
    pin VDDA [expr {$xc + 0.5}] 0.85
    pin VSS [expr {$xc + 3.0}] $ytop

    select top cell
}

# output stage

proc letra::draw_letra_slice_output {} {
    letra::letra_slice_output::draw
}

proc letra::letra_slice_output::poly {x1 y1 x2 y2} {
    letra::letra_latch::rect poly $x1 $y1 $x2 $y2
}

# poly contact with its own poly pad, centred at x y
proc letra::letra_slice_output::pcont {x y} {
    set r letra::letra_latch::rect
    $r poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    $r m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    $r pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc letra::letra_slice_output::draw {} {
    units microns
    load letra_slice_output -silent
    box 0 0 0 0

    set xc 9.4
    set width [expr {2 * $xc}]

    # high-voltage well, tie and rail
    rect nwell [expr {$xc - 8.2}] 0 [expr {$xc + 8.2}] 10.22
    tap n [expr {$xc - 7.58}] 0.62 [expr {$xc + 7.58}] 1.08
    rect m1 [expr {$xc - 7.58}] 0.67 [expr {$xc + 7.58}] 1.03
    rect m2 0 0.55 $width 1.15
    for {set x [expr {$xc - 7.0}]} {$x < $xc + 7.1} {set x [expr {$x + 1.0}]} {
        via $x 0.85
    }

    # clocked source and the input pair
    device sg13_hv_pmos xpt [expr {$xc - 1.6}] 1.58 {w 2 l 0.45 nf 2 topc 0 botc 0 conn_gates 0}
    device sg13_hv_pmos xpab [expr {$xc - 1.6}] 4.98 {w 4 l 0.45 nf 2 topc 0 botc 0 conn_gates 0}
    foreach s {-1 1} {
        set x [expr {$xc + $s * 0.83}]
        rect m1 [expr {$x - 0.13}] 0.9 [expr {$x + 0.13}] 2.27
        poly [expr {$xc + $s * 0.415 - 0.225}] 1.45 [expr {$xc + $s * 0.415 + 0.225}] 2.1
    }
    poly [expr {$xc - 0.64}] 1.45 [expr {$xc + 0.64}] 1.79
    pcont $xc 1.62
    via $xc 1.62
    rect m1 [expr {$xc - 0.13}] 4.1 [expr {$xc + 0.13}] 5.7
    rect m2 [expr {$xc - 0.1}] 1.47 [expr {$xc + 0.1}] 10.1
    pin CLKSB $xc 3.0
    foreach s {-1 1} name {SM SP} {
        set g [expr {$xc + $s * 0.415}]
        set p [expr {$xc + $s * 0.62}]
        poly [expr {$g - 0.225}] 4.75 [expr {$g + 0.225}] 5.5
        pcont $p 4.9
        via $p 4.9
        set q [expr {$xc + $s * 3.0}]
        rect m2 [expr {min($p, $q) - 0.15}] 4.75 [expr {max($p, $q) + 0.15}] 5.05
        pin $name $q 4.9
    }

    # pull-down of the clocked nodes
    device sg13_hv_nmos xrxy [expr {$xc - 0.98}] 12.22 {w 0.5 l 0.45 nf 2 topc 0 botc 0 conn_gates 0}
    poly [expr {$xc - 0.64}] 11.85 [expr {$xc + 0.64}] 12.3
    pcont $xc 12.05
    via $xc 9.95
    rect m1 [expr {$xc - 0.1}] 9.8 [expr {$xc + 0.1}] 12.1
    via $xc 11.75
    rect m2 [expr {$xc - 3.715}] 11.6 [expr {$xc + 3.715}] 11.9
    rect m1 [expr {$xc - 0.13}] 12.8 [expr {$xc + 0.13}] 17.1

    # left half sets, right half resets
    foreach s {-1 1} {
        set own [expr {$s < 0 ? 10.6 : 11.2}]
        set other [expr {$s < 0 ? 11.2 : 10.6}]

        # internal node between the input device and the set/reset device
        set xi [expr {$xc + $s * 0.83}]
        rect m1 [expr {$xi - 0.13}] 9.5 [expr {$xi + 0.13}] 12.5

        # set/reset pair: pmos over nmos, gates joined in poly
        set g2 [expr {$xc + $s * 2.1}]
        set d2 [expr {$g2 + $s * 0.415}]
        set s2 [expr {$g2 - $s * 0.415}]
        device sg13_hv_pmos [expr {$s < 0 ? "xpc" : "xpd"}] [expr {$g2 - 1.185}] 6.98 {w 2 l 0.45 nf 1 topc 0 botc 0}
        device sg13_hv_nmos [expr {$s < 0 ? "xna" : "xnb"}] [expr {$g2 - 0.565}] 12.22 {w 1 l 0.45 nf 1 topc 0 botc 0}
        poly [expr {$g2 - 0.225}] 9.7 [expr {$g2 + 0.225}] 12.3
        rect m1 [expr {$d2 - 0.13}] 9.5 [expr {$d2 + 0.13}] 12.5
        rect m1 [expr {min($s2, $xi) - 0.13}] 9.7 [expr {max($s2, $xi) + 0.13}] 9.95
        rect m1 [expr {$s2 - 0.13}] 9.5 [expr {$s2 + 0.13}] 9.95
        rect m1 [expr {$s2 - 0.13}] 13.3 [expr {$s2 + 0.13}] 17.1
        set pcx [expr {$g2 - $s * 0.3}]
        pcont $pcx $other
        via $pcx $other
        via $d2 $own
        set far [expr {$xc - $s * 2.1 + $s * 0.3}]
        rect m2 [expr {min($d2, $far) - 0.15}] [expr {$own - 0.15}] [expr {max($d2, $far) + 0.15}] [expr {$own + 0.15}]

        # reset device on the same node
        set ga [expr {$xc + $s * 3.565}]
        device sg13_hv_nmos [expr {$s < 0 ? "xra" : "xrb"}] [expr {$ga - 0.565}] 12.22 {w 0.5 l 0.45 nf 1 topc 0 botc 0}
        set ia [expr {$ga - $s * 0.415}]
        set oa [expr {$ga + $s * 0.415}]
        rect m1 [expr {min($ia, $d2) - 0.13}] 12.5 [expr {max($ia, $d2) + 0.13}] 12.75
        rect m1 [expr {$oa - 0.13}] 12.8 [expr {$oa + 0.13}] 17.1
        poly [expr {$ga - 0.225}] 11.6 [expr {$ga + 0.225}] 12.3
        pcont $ga 11.75
        via $ga 11.75

        # first buffer
        set g3 [expr {$xc + $s * 5.1}]
        set d3 [expr {$g3 + $s * 0.415}]
        set s3 [expr {$g3 - $s * 0.415}]
        device sg13_hv_pmos [expr {$s < 0 ? "xbs1p" : "xbr1p"}] [expr {$g3 - 1.185}] 6.98 {w 2 l 0.45 nf 1 topc 0 botc 0}
        device sg13_hv_nmos [expr {$s < 0 ? "xbs1n" : "xbr1n"}] [expr {$g3 - 0.565}] 12.22 {w 1 l 0.45 nf 1 topc 0 botc 0}
        poly [expr {$g3 - 0.225}] 9.7 [expr {$g3 + 0.225}] 12.3
        rect m1 [expr {$d3 - 0.13}] 9.5 [expr {$d3 + 0.13}] 12.5
        rect m1 [expr {$s3 - 0.13}] 0.9 [expr {$s3 + 0.13}] 7.7
        rect m1 [expr {$s3 - 0.13}] 13.3 [expr {$s3 + 0.13}] 17.1
        set p3 [expr {$g3 - $s * 0.3}]
        pcont $p3 10.6
        rect m1 [expr {min($p3, $d2) - 0.13}] 10.5 [expr {max($p3, $d2) + 0.13}] 10.7

        # second buffer
        set g4 [expr {$xc + $s * 6.65}]
        set d4 [expr {$g4 + $s * 0.415}]
        set s4 [expr {$g4 - $s * 0.415}]
        device sg13_hv_pmos [expr {$s < 0 ? "xbs2p" : "xbr2p"}] [expr {$g4 - 1.185}] 4.98 {w 4 l 0.45 nf 1 topc 0 botc 0}
        device sg13_hv_nmos [expr {$s < 0 ? "xbs2n" : "xbr2n"}] [expr {$g4 - 0.565}] 12.22 {w 2 l 0.45 nf 1 topc 0 botc 0}
        poly [expr {$g4 - 0.225}] 9.7 [expr {$g4 + 0.225}] 12.3
        rect m1 [expr {$d4 - 0.13}] 9.5 [expr {$d4 + 0.13}] 12.5
        rect m1 [expr {$s4 - 0.13}] 0.9 [expr {$s4 + 0.13}] 5.7
        rect m1 [expr {$s4 - 0.13}] 14.3 [expr {$s4 + 0.13}] 17.1
        set p4 [expr {$g4 - $s * 0.3}]
        pcont $p4 10.6
        rect m1 [expr {min($p4, $d3) - 0.13}] 10.5 [expr {max($p4, $d3) + 0.13}] 10.7

        # pull-down into the low-voltage latch
        set g5 [expr {$xc + $s * 8.15}]
        set d5 [expr {$g5 + $s * 0.415}]
        set s5 [expr {$g5 - $s * 0.415}]
        device sg13_hv_nmos [expr {$s < 0 ? "xds" : "xdr"}] [expr {$g5 - 0.565}] 12.22 {w 4 l 0.45 nf 1 topc 0 botc 0}
        poly [expr {$g5 - 0.225}] 10.45 [expr {$g5 + 0.225}] 12.3
        set p5 [expr {$g5 - $s * 0.3}]
        pcont $p5 10.6
        rect m1 [expr {min($p5, $d4) - 0.13}] 10.5 [expr {max($p5, $d4) + 0.13}] 10.7
        rect m1 [expr {$s5 - 0.13}] 16.3 [expr {$s5 + 0.13}] 17.1
        via $d5 15.0
        set yq [expr {$s < 0 ? 19.0 : 19.6}]
        rect m2 [expr {$d5 - 0.1}] 14.85 [expr {$d5 + 0.1}] $yq
    }

    # ground tie and rail
    # the rail stops short of both ends so the latch nodes can climb past it on metal2
    tap pl [expr {$xc - 8.7}] 17.0 [expr {$xc + 8.7}] 17.46
    rect m1 [expr {$xc - 8.7}] 17.05 [expr {$xc + 8.7}] 17.41
    rect m2 [expr {$xc - 8.0}] 16.93 [expr {$xc + 8.0}] 17.53
    for {set x [expr {$xc - 7.5}]} {$x < $xc + 7.6} {set x [expr {$x + 1.0}]} {
        via $x 17.23
    }

    # low-voltage latch and output inverter
    rect nwell [expr {$xc - 2.5}] 20.0 [expr {$xc + 2.5}] 22.5
    foreach g [list [expr {$xc - 1.4}] $xc [expr {$xc + 1.4}]] \
            n {xln1 xln2 xon} p {xlp1 xlp2 xop} wn {0.3 0.3 0.5} yp {19.0 19.6 19.0} {
        device sg13_lv_nmos $n [expr {$g - 0.405}] 17.62 [list w $wn l 0.13 nf 1 topc 0 botc 0]
        device sg13_lv_pmos $p [expr {$g - 0.715}] 20.04 {w 1 l 0.13 nf 1 topc 0 botc 0}
        poly [expr {$g - 0.065}] 18.2 [expr {$g + 0.065}] 20.25
        set pcx [expr {$g - 0.3}]
        poly $pcx [expr {$yp - 0.15}] $g [expr {$yp + 0.15}]
        pcont $pcx $yp
        via $pcx $yp
        set d [expr {$g + 0.255}]
        set so [expr {$g - 0.255}]
        rect m1 [expr {$d - 0.13}] 17.9 [expr {$d + 0.13}] 20.45
        rect m1 [expr {$so - 0.13}] 17.1 [expr {$so + 0.13}] 17.9
        rect m1 [expr {$so - 0.13}] 21.2 [expr {$so + 0.13}] 21.9
    }
    via [expr {$xc - 1.145}] 19.6
    via [expr {$xc + 0.255}] 19.0
    rect m2 [expr {$xc - 8.565 - 0.1}] 18.85 [expr {$xc + 1.25}] 19.15
    rect m2 [expr {$xc - 1.295}] 19.45 [expr {$xc + 8.565 + 0.1}] 19.75
    via [expr {$xc + 1.655}] 19.0
    rect m2 [expr {$xc + 1.505}] 18.85 [expr {$xc + 3.0}] 19.15
    pin Q [expr {$xc + 2.7}] 18.6

    # low-voltage tie and rail
    tap nl [expr {$xc - 2.2}] 21.75 [expr {$xc + 2.2}] 22.21
    rect m1 [expr {$xc - 2.2}] 21.8 [expr {$xc + 2.2}] 22.16
    rect m2 0 21.68 $width 22.28
    for {set x [expr {$xc - 1.9}]} {$x < $xc + 2.0} {set x [expr {$x + 0.95}]} {
        via $x 21.98
    }

    pin VDDA [expr {$xc + 0.5}] 0.85
    pin VSS [expr {$xc + 0.5}] 17.23
    pin VDDL [expr {$xc + 0.475}] 21.98

    select top cell
}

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

letra::draw_letra_slice
load letra_slice
gds write letra_slice.gds
quit -noprompt
