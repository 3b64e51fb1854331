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
