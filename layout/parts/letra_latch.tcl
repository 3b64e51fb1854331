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
