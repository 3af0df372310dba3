# integrator: MIM array over the switch block

namespace eval integrator {
    # Capacitor map, top row first, with D for a dummy (both plates on vss), p for Ci+ (sum_p
    # over out_n), n for Ci- (sum_n over out_p), Sp and Sn for Cs on top_pos and top_neg:
    #     D  D  D  D  D  D
    #     D  Sp p  n  Sn D
    #     D  p  p  n  n  D
    #     D  n  n  p  p  D
    #     D  Sn n  p  Sp D
    #     D  D  D  D  D  D
    # Top-plate contacts by corner, same layout. A Ci unit with two joins its neighbours' hub to
    # the middle crossing or to its exit through its own plate.
    variable corners {
        {ne ne      ne      nw      nw      nw}
        {nw sw      sw      se      se      ne}
        {nw ne      {nw se} {ne sw} nw      ne}
        {nw se      {sw ne} {nw se} sw      ne}
        {nw se      {nw se} {ne sw} sw      ne}
        {sw sw      sw      se      se      se}
    }

    variable width 22.0
}

# One 2.09 um unit, drawn here because the kit's generator always adds a bottom-plate via strip
# that makes a unit 3.95 um wide. Its top contacts are small: a full-size one puts 0.4 fF of
# metal4 over its own plate.
proc integrator::unit {x y corners} {
    place::rect metal3 $x $y [expr {$x + 2.39}] [expr {$y + 2.39}]
    place::rect mimcap [expr {$x + 0.15}] [expr {$y + 0.15}] [expr {$x + 2.24}] [expr {$y + 2.24}]
    foreach corner $corners {
        lassign [contact $x $y $corner] cx cy
        place::rect metal4 [expr {$cx - 0.165}] [expr {$cy - 0.165}] [expr {$cx + 0.165}] [expr {$cy + 0.165}]
        place::rect mimcapcontact [expr {$cx - 0.16}] [expr {$cy - 0.16}] [expr {$cx + 0.16}] [expr {$cy + 0.16}]
    }
}

# a top contact's centre
proc integrator::contact {x y corner} {
    set dx [dict get {sw 0.39 nw 0.39 se 2.0 ne 2.0} $corner]
    set dy [dict get {sw 0.39 se 0.39 nw 2.0 ne 2.0} $corner]
    list [expr {$x + $dx}] [expr {$y + $dy}]
}

# x on side 0, or mirrored about the middle on side 1
proc integrator::x {side x} {
    variable width
    expr {$side ? $width - $x : $x}
}

# poly contact up to metal1
proc integrator::poly_contact {x y} {
    place::rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    place::rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    place::rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    place::cut mcon $x $y
}

# tap strip 0.4 um high in li1, contacted up to metal1 along its length or only at the pads given
proc integrator::tap {kind x1 y x2 {pads {}}} {
    set diff [expr {$kind eq "p" ? "psubstratepdiff" : "nsubstratendiff"}]
    set contact [expr {$kind eq "p" ? "psubstratepcontact" : "nsubstratencontact"}]
    place::rect $diff $x1 $y $x2 [expr {$y + 0.4}]
    place::rect $contact [expr {$x1 + 0.12}] [expr {$y + 0.115}] [expr {$x2 - 0.12}] [expr {$y + 0.285}]
    place::rect locali [expr {$x1 + 0.04}] [expr {$y + 0.035}] [expr {$x2 - 0.04}] [expr {$y + 0.365}]
    if {[llength $pads] == 0} {
        place::rect viali [expr {$x1 + 0.2}] [expr {$y + 0.115}] [expr {$x2 - 0.2}] [expr {$y + 0.285}]
        place::rect metal1 $x1 [expr {$y - 0.05}] $x2 [expr {$y + 0.45}]
    }
    foreach x $pads {
        place::cut mcon $x [expr {$y + 0.2}]
        place::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.05}] [expr {$x + 0.145}] [expr {$y + 0.45}]
    }
}

proc draw_integrator {} {
    place::begin integrator
    set width $integrator::width
    set top 33.57

    # switch block: P and N rows, gate tracks B and M between them, N gates at ya, tracks under P
    set yp 4.6
    set yn 7.16
    set yb 5.34
    set ym 5.98
    set ya 6.675
    set low {1.45 2.1 2.75 3.4 4.05}
    lassign $low y_vpos y_phi1 y_phi2 y_bneg y_bpos

    # junction levels over the pad row: the top-plate lines in metal2, then the summing-node
    # runs in metal1 and metal3, the Cs bottom plates in metal1 under the array
    set y_tpos 8.3
    set y_tneg 8.75
    set y_runp 9.5
    set y_runn 10.4
    set y_bn 11.2
    set y_bp 11.7

    # array grid. The middle gaps are wide for the summing nodes' crossing; the gaps
    # next to the top and bottom dummy rows are 1.45 um so that the Cs plates can carry a
    # via2 tab there. Unrelated metal3 keeps 1.34 um from the cap layer.
    set unit 2.39
    set gap 1.21
    set gap_middle 1.71
    set wide_x 2.8
    set X(2) [expr {11.0 - $wide_x / 2.0 - $unit}]
    set X(1) [expr {$X(2) - $unit - $gap}]
    set X(0) [expr {$X(1) - $unit - $gap}]
    set X(3) [expr {11.0 + $wide_x / 2.0}]
    set X(4) [expr {$X(3) + $unit + $gap}]
    set X(5) [expr {$X(4) + $unit + $gap}]
    set Y(5) [expr {$top - 0.35 - $unit}]
    set Y(4) [expr {$Y(5) - $unit - 1.45}]
    set Y(3) [expr {$Y(4) - $unit - $gap}]
    set Y(2) [expr {$Y(3) - $unit - $gap_middle}]
    set Y(1) [expr {$Y(2) - $unit - $gap}]
    set Y(0) [expr {$Y(1) - $unit - 1.45}]

    # rails, taps and well
    place::port vss metal1 0 0 $width 0.48
    integrator::tap n 0.25 0.7 21.75
    place::rect metal1 0.05 0.65 21.95 1.15
    place::rect nwell 0.07 0.52 21.93 5.52
    # The right P tap has metal1 only at its N sources and the vss strap, which keeps vss metal
    # away from vneg. The left one keeps its metal1 strip, a screen between the switch block and
    # the summing-node run above.
    integrator::tap p 0.15 [expr {$yn + 0.6}] 8.6
    integrator::tap p 13.4 [expr {$yn + 0.6}] 21.85 {14.145 15.625 16.6 17.605 19.6 21.65}
    place::port vdd metal1 0 [expr {$top - 0.48}] $width $top

    # devices: DAC gates, phi2 inverters, top-plate switches, phi1 inverters, sampling gates.
    # A phase's two l = 1 inverters share their source as the two fingers of one device.
    set row_n [expr {$yn - 0.65}]
    set row_p [expr {$yp - 0.73}]
    set row_tg [expr {$yp + 0.21 - 0.52}]
    set tg {w 0.42 l 0.15 guard 0 viagate 0}
    place::device XDPn nfet_01v8 0.7 $row_n N {*}$tg topc 0
    place::device XDNn nfet_01v8 1.83 $row_n N {*}$tg topc 0
    place::device XSPn nfet_01v8 19.44 $row_n N {*}$tg topc 0
    place::device XSNn nfet_01v8 20.57 $row_n N {*}$tg topc 0
    place::device XDPp pfet_01v8 0.52 $row_tg N {*}$tg botc 0
    place::device XDNp pfet_01v8 1.65 $row_tg N {*}$tg botc 0
    place::device XSPp pfet_01v8 19.26 $row_tg N {*}$tg botc 0
    place::device XSNp pfet_01v8 20.39 $row_tg N {*}$tg botc 0
    foreach {name x l nf pads} {I87 2.96 1 2 100 I5 6.23 0.5 1 100 I6 7.71 0.15 1 0
            I2 13.56 0.15 1 0 I1 14.69 0.5 1 100 I34 16.17 1 2 100} {
        set opts [list w 0.42 l $l nf $nf guard 0 viagate $pads]
        place::device X${name}n nfet_01v8 $x $row_n N {*}$opts topc 0
        place::device X${name}p pfet_01v8 [expr {$x - 0.18}] $row_p N {*}$opts w 0.84 botc 0
    }
    foreach {name x} {TPc 8.95 TPs 10.02 TNs 11.25 TNc 12.32} {
        place::device X$name nfet_01v8 $x $row_n N w 0.42 l 0.15 guard 0 topc 0 viasrc 0 viadrn 0 \
            viagate 0
    }

    # inverters, left half and mirror
    foreach side {0 1} {
        foreach {gate l} {3.75 1 5.04 1 6.77 0.5 8.075 0.15} {
            set x [integrator::x $side $gate]
            place::rect poly [expr {$x - $l / 2.0}] [expr {$yb + 0.06}] [expr {$x + $l / 2.0}] [expr {$ya - 0.09}]
        }
        foreach source {4.395 6.375 7.855} {
            set x [integrator::x $side $source]
            place::rect metal1 [expr {$x - 0.115}] [expr {$yn - 0.1}] [expr {$x + 0.115}] [expr {$yn + 0.7}]
            place::rect metal1 [expr {$x - 0.115}] 1.0 [expr {$x + 0.115}] [expr {$yp - 0.3}]
        }
        foreach drain {3.105 5.685 7.165 8.295} {
            set x [integrator::x $side $drain]
            place::via m1 m2 $x $yn
            place::via m1 m2 $x $yp
            place::wire metal2 0.2 $x $yp $x $yn
        }

        # second stage's input through a poly tab
        set x [integrator::x $side 7.6]
        place::rect poly $x [expr {$yb - 0.165}] [integrator::x $side 8.0] \
            [expr {$yb + 0.165}]
        integrator::poly_contact $x [expr {$yb + 0.1}]
        place::via m1 m2 $x [expr {$yb + 0.1}]
        place::rect metal2 [integrator::x $side 7.165] [expr {$yb - 0.05}] $x [expr {$yb + 0.25}]

        # late inverter's input on track B
        place::via m1 m3 [integrator::x $side 3.75] $yb
        place::via m2 m3 [integrator::x $side 5.685] $yb
        place::wire metal3 0.3 [integrator::x $side 3.75] $yb [integrator::x $side 5.685] $yb

        # transmission gates: N and P gates in poly
        foreach gate {1.065 2.195} {
            set x [integrator::x $side $gate]
            place::rect poly [expr {$x - 0.1}] [expr {$ym - 0.1}] [expr {$x + 0.1}] [expr {$row_n + 0.1}]
        }
        place::rect poly [integrator::x $side 0.965] [expr {$ym - 0.1}] [integrator::x $side 2.85] \
            [expr {$ym + 0.1}]
        integrator::poly_contact [integrator::x $side 2.85] $ym
        place::wire metal1 0.23 [integrator::x $side 2.85] $ym [integrator::x $side 3.105] $ym
        place::via m1 m2 [integrator::x $side 3.105] $ym
        place::rect poly [integrator::x $side 1.065] [expr {$yb - 0.085}] [integrator::x $side 2.85] \
            [expr {$yb + 0.085}]
        integrator::poly_contact [integrator::x $side 2.85] [expr {$yb + 0.1}]
        place::wire metal1 0.29 [integrator::x $side 2.85] $yb [integrator::x $side 3.75] $yb

        # transmission gates: N to P in metal1
        foreach column {0.845 1.285 1.975 2.415} {
            set x [integrator::x $side $column]
            place::rect metal1 [expr {$x - 0.115}] [expr {$yp + 0.3}] [expr {$x + 0.115}] [expr {$yn - 0.1}]
        }
    }

    # clocks in from the bottom tracks
    place::via m1 m2 6.66 $yb
    place::wire metal2 0.14 6.66 $yb 6.66 $y_phi2
    place::via m2 m3 6.66 $y_phi2
    place::wire metal3 0.3 6.66 $y_phi2 [expr {$width - 0.15}] $y_phi2
    place::port phi2 metal3 [expr {$width - 0.4}] [expr {$y_phi2 - 0.15}] $width [expr {$y_phi2 + 0.15}]
    place::via m1 m2 15.34 $yb
    place::wire metal2 0.14 15.34 $yb 15.34 $y_phi1
    place::via m2 m3 15.34 $y_phi1
    place::wire metal3 0.3 15.34 $y_phi1 [expr {$width - 0.15}] $y_phi1
    place::port phi1 metal3 [expr {$width - 0.4}] [expr {$y_phi1 - 0.15}] $width [expr {$y_phi1 + 0.15}]

    # top-plate phases. phi2_top reaches the inner switches on track B, well below their drains,
    # and the switch gates come down to their track in li1.
    place::via m2 m3 8.295 $ym
    place::wire metal3 0.3 5.04 $ym 8.295 $ym
    place::via m2 m3 8.295 $yb
    place::wire metal3 0.3 8.295 $yb 11.615 $yb
    place::via m2 m3 13.705 $ym
    place::wire metal3 0.3 9.315 $ym 16.96 $ym
    foreach x {5.04 16.96} {
        place::via m1 m2 $x [expr {$ya - 0.06}]
        place::wire metal2 0.2 $x [expr {$ya - 0.06}] $x $ym
        place::via m2 m3 $x $ym
    }
    foreach {x y} [list 9.315 $ym 10.385 $yb 11.615 $yb 12.685 $ym] {
        place::rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] $ya
        place::cut mcon $x $y
        place::via m1 m3 $x $y
    }

    # top-plate switches: vcmi, Cs top plate, summing node, mirrored. The diffusions are
    # contacted in li1 only and taken to metal1 above the row, which halves the gate's coupling
    # into the summing nodes and top plates. Each Cs top plate's two contacts are joined in li1
    # and come up between them, which keeps its metal1 clear of the summing nodes'.
    set y_pad [expr {$yn + 0.55}]
    foreach x {9.095 9.535 10.165 10.605 11.395 11.835 12.465 12.905} {
        place::rect locali [expr {$x - 0.085}] [expr {$yn + 0.15}] [expr {$x + 0.085}] [expr {$y_pad + 0.085}]
    }
    foreach {x1 x2} {9.535 10.165 11.835 12.465} {
        place::rect locali [expr {$x1 - 0.085}] [expr {$y_pad - 0.085}] [expr {$x2 + 0.085}] [expr {$y_pad + 0.085}]
    }
    foreach x {9.095 9.85 10.605 11.395 12.15 12.905} {
        place::cut mcon $x $y_pad
    }
    foreach {x1 x2} {9.0 9.095 12.905 13.0} {
        place::rect metal1 [expr {$x1 - 0.145}] [expr {$y_pad - 0.145}] [expr {$x2 + 0.145}] [expr {$y_pad + 0.145}]
    }
    foreach x {9.0 9.85 13.0} {
        place::via m1 m2 $x $y_pad
    }

    # vcmi under the pad row, then out to its port in metal3, turning up short of vneg's gates
    set y_cm [expr {$yn - 0.26}]
    place::wire metal2 0.2 9.0 $y_pad 9.0 $y_cm 13.0 $y_cm 13.0 $y_pad
    place::via m2 m3 13.0 $y_cm
    place::wire metal3 0.3 13.0 $y_cm 19.7 $y_cm 19.7 8.35 [expr {$width - 0.15}] 8.35
    place::port vcmi metal3 [expr {$width - 0.4}] 8.2 $width 8.5

    # vss: the left P tap down the edge to the rail, the right one down in metal4
    place::via m1 m2 0.2 7.9
    place::wire metal2 0.3 0.2 7.9 0.2 0.24
    place::via m1 m2 0.2 0.24
    place::via m1 m4 16.6 7.96
    place::wire metal4 0.3 16.6 7.96 16.6 0.33
    place::via m1 m4 16.6 0.33

    # top-plate lines: top_pos in metal2 straight up from its pad, top_neg up in metal1 across
    # top_pos's line
    place::wire metal2 0.2 9.85 $y_pad 9.85 $y_tpos
    place::wire metal2 0.2 3.0 $y_tpos 15.75 $y_tpos
    place::wire metal1 0.2 12.15 $y_pad 12.15 $y_tneg
    place::via m1 m2 12.15 $y_tneg
    place::wire metal2 0.2 6.25 $y_tneg 19.0 $y_tneg
    place::label top_pos metal2 5.0 $y_tpos
    place::label top_neg metal2 17.0 $y_tneg

    # Cs bottom plates up the TG columns to the array's outer gaps
    foreach {x y1 y2} [list 1.285 5.75 $y_bp 1.975 6.35 $y_bn 20.025 5.75 $y_bn 20.715 6.35 $y_bp] {
        place::wire metal2 0.2 $x $y1 $x $y2
        place::via m1 m2 $x $y2
    }
    place::label bottom_pos metal2 1.285 9.5
    place::label bottom_neg metal2 20.715 9.5

    # summing nodes: sum_p in metal1 and sum_n in metal3, each to its port at the left edge
    place::via m1 m4 11.7 $y_runp
    place::wire metal1 0.3 11.7 $y_runp 11.395 $y_runp 11.395 $y_pad
    place::wire metal1 0.2 11.395 $y_runp 0.6 $y_runp 0.6 9.0
    place::via m1 m2 0.6 9.0
    place::wire metal2 0.3 0.6 9.0 0.2 9.0
    place::port sum_p metal2 0 8.85 0.4 9.15
    place::via m3 m4 10.605 $y_runn
    place::wire metal4 0.3 10.605 $y_runn 10.605 $y_pad
    place::via m1 m4 10.605 $y_pad
    place::wire metal3 0.3 10.605 $y_runn 0.55 $y_runn
    place::via m2 m3 0.55 $y_runn
    place::wire metal2 0.3 0.55 $y_runn 0.2 $y_runn
    place::port sum_n metal2 0 10.25 0.4 10.55

    # transmission gates to the bottom tracks, vias staggered between neighbours
    set y_down [expr {$yp + 0.21}]
    foreach {x via y1 y2} [list \
            0.845 $y_down 0.1 $y_down 1.285 5.75 $y_bpos 5.75 1.975 6.35 $y_bneg 6.35 \
            2.415 $y_down 0.1 $y_down 19.585 $y_down $y_vpos $y_down 20.025 5.75 $y_bpos 5.75 \
            20.715 6.35 $y_bneg 6.35] {
        place::via m1 m2 $x $via
        place::wire metal2 0.2 $x $y1 $x $y2
    }
    foreach {net x} {bp_p 0.845 bp_n 2.415} {
        place::port $net metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.4
    }
    foreach {x y} [list 1.285 $y_bpos 20.025 $y_bpos 1.975 $y_bneg 20.715 $y_bneg 19.585 $y_vpos] {
        place::via m2 m3 $x $y
    }
    place::wire metal3 0.3 1.285 $y_bpos 20.025 $y_bpos
    place::wire metal3 0.3 1.975 $y_bneg 20.715 $y_bneg
    place::wire metal3 0.3 19.585 $y_vpos [expr {$width - 0.15}] $y_vpos
    place::port vpos metal3 [expr {$width - 0.4}] [expr {$y_vpos - 0.15}] $width [expr {$y_vpos + 0.15}]
    place::via m1 m3 21.155 $y_down
    place::wire metal3 0.3 21.155 $y_down [expr {$width - 0.15}] $y_down
    place::port vneg metal3 [expr {$width - 0.4}] [expr {$y_down - 0.15}] $width [expr {$y_down + 0.15}]

    # vdd between the clock tracks and vneg's port
    place::wire metal3 0.3 20.7 $y_bpos [expr {$width - 0.15}] $y_bpos
    place::via m2 m3 21.7 $y_bpos

    # units
    foreach corners $integrator::corners r {5 4 3 2 1 0} {
        foreach corner $corners c {0 1 2 3 4 5} {
            integrator::unit $X($c) $Y($r) $corner
        }
    }

    # dummy ring: plates joined down the side columns and along the top row, the bottom row
    # in two halves; each top plate tied to its plate through a via in the gap beside it, or
    # on the bottom row through a tab below
    foreach r {0 1 2 3 4} {
        set y1 [expr {$Y($r) + $unit}]
        set y2 $Y([expr {$r + 1}])
        foreach c {0 5} {
            place::rect metal3 $X($c) $y1 [expr {$X($c) + $unit}] $y2
        }
        if {$r > 0} {
            foreach x [list [expr {$X(0) + 0.39}] [expr {$X(5) + 2.0}]] {
                place::wire metal4 0.3 $x [expr {$Y($r) + 2.0}] $x [expr {($y1 + $y2) / 2.0}]
                place::via m3 m4 $x [expr {($y1 + $y2) / 2.0}]
            }
        }
    }
    foreach c {1 2 3 4 5} {
        set x1 [expr {$X([expr {$c - 1}]) + $unit}]
        place::rect metal3 $x1 $Y(5) $X($c) [expr {$Y(5) + $unit}]
        if {$c != 3} {
            place::rect metal3 $x1 $Y(0) $X($c) [expr {$Y(0) + $unit}]
        }
    }
    foreach c {0 1 2 3 4 5} corner [lindex $integrator::corners 0] {
        lassign [integrator::contact $X($c) $Y(5) $corner] x y
        set step [expr {$c == 2 || $c == 3 ? 0.5 : $gap / 2.0}]
        set v [expr {$c < 3 ? $X($c) + $unit + $step : $X($c) - $step}]
        place::wire metal4 0.3 $x $y $v $y
        place::via m3 m4 $v $y
    }
    foreach c {0 1 2 3 4 5} corner [lindex $integrator::corners 5] {
        lassign [integrator::contact $X($c) $Y(0) $corner] x y
        set y_tab [expr {$Y(0) - 0.1}]
        place::rect metal3 [expr {$x - 0.19}] [expr {$y_tab - 0.19}] [expr {$x + 0.19}] $Y(0)
        place::wire metal4 0.38 $x $y $x $y_tab
        place::via m3 m4 $x $y_tab
    }

    # ring to vss on the left P tap
    set x [expr {$X(0) + 0.39}]
    place::wire metal4 0.3 $x [expr {$Y(0) - 0.1}] $x 10.8 0.2 10.8 0.2 7.9
    place::via m2 m4 0.2 7.9

    # A vss strip in metal3 over the P tap keeps sum_n's metal3 run from seeing the clock
    # tracks below.
    place::rect metal3 0.01 7.2 10.1 7.5
    place::rect metal3 0.01 7.2 0.39 7.9
    place::rect metal3 9.8 6.55 10.1 7.5
    place::rect metal3 9.8 6.55 12.0 6.85

    # Ci hubs of three units and their bottom-plate bridges, left half and mirror
    foreach side {0 1} {
        set a [integrator::x $side [expr {$X(1) + 2.0}]]
        set b [integrator::x $side [expr {$X(2) + 0.39}]]
        place::wire metal4 0.3 $a [expr {$Y(3) + 2.0}] $b [expr {$Y(3) + 2.0}] $b [expr {$Y(4) + 0.39}]
        place::wire metal4 0.3 $a [expr {$Y(2) + 0.39}] $b [expr {$Y(2) + 0.39}] $b [expr {$Y(1) + 2.0}]
        set a [integrator::x $side [expr {$X(1) + $unit}]]
        set b [integrator::x $side $X(2)]
        place::rect metal3 $a [expr {$Y(3) + 0.35}] $b [expr {$Y(3) + 0.85}]
        place::rect metal3 $a [expr {$Y(2) + 1.55}] $b [expr {$Y(2) + 2.05}]
        set a [integrator::x $side [expr {$X(2) + 1.65}]]
        set b [integrator::x $side [expr {$X(2) + 2.15}]]
        place::rect metal3 $a [expr {$Y(3) + $unit}] $b $Y(4)
        place::rect metal3 $a [expr {$Y(1) + $unit}] $b $Y(2)
    }

    # Cs top plates: the upper units down the outer gaps, the lower ones down the inner gaps,
    # each to its line in the junction
    foreach side {0 1} {
        set y_line [expr {$side ? $y_tneg : $y_tpos}]
        set x_gap [integrator::x $side 3.0]
        place::wire metal4 0.3 [integrator::x $side [expr {$X(1) + 0.39}]] [expr {$Y(4) + 0.39}] \
            $x_gap [expr {$Y(4) + 0.39}] $x_gap $y_line
        place::via m2 m4 $x_gap $y_line
        set y_line [expr {$side ? $y_tpos : $y_tneg}]
        set x_gap [integrator::x $side 6.25]
        place::wire metal4 0.3 [integrator::x $side [expr {$X(1) + 2.0}]] [expr {$Y(1) + 0.39}] \
            $x_gap [expr {$Y(1) + 0.39}] $x_gap $y_line
        place::via m2 m4 $x_gap $y_line
    }

    # Cs bottom plates: a via2 tab on the edge facing the dummy row, then metal1 down the outer
    # gaps and across to the TG columns
    foreach side {0 1} {
        set x_tab [integrator::x $side [expr {$X(1) + 0.7}]]
        set y_tab [expr {$Y(4) + 2.48}]
        set x_down [integrator::x $side 2.75]
        set x_column [integrator::x $side 1.285]
        place::via m1 m3 $x_tab $y_tab
        place::wire metal1 0.2 $x_tab $y_tab $x_down $y_tab $x_down $y_bp $x_column $y_bp
        set y_tab [expr {$Y(1) - 0.09}]
        set x_down [integrator::x $side 3.3]
        set x_column [integrator::x $side 1.975]
        place::via m1 m3 $x_tab $y_tab
        place::wire metal1 0.2 $x_tab $y_tab $x_down $y_tab $x_down $y_bn $x_column $y_bn
    }

    # summing-node exits down the middle gap, apart until they meet their pads' columns
    set y_jog 11.1
    place::wire metal4 0.3 [expr {$X(2) + 2.0}] [expr {$Y(1) + 0.39}] 9.9 [expr {$Y(1) + 0.39}] \
        9.9 $y_jog 10.605 $y_jog 10.605 $y_runn
    place::wire metal4 0.3 [expr {$X(3) + 0.39}] [expr {$Y(1) + 0.39}] 12.1 [expr {$Y(1) + 0.39}] \
        12.1 $y_jog 11.7 $y_jog 11.7 $y_runp

    # Middle crossing. sum_p goes straight across in metal4 and sum_n dips under it in metal2
    # through narrow metal3 landings; out_n crosses in metal2 and out_p in metal1, each from
    # a tab on its plates beside the gap.
    set y_sp [expr {$Y(3) - $gap_middle / 2.0}]
    place::wire metal4 0.3 [expr {$X(2) + 2.0}] [expr {$Y(3) + 0.39}] [expr {$X(2) + 2.0}] $y_sp \
        [expr {$X(3) + 0.39}] $y_sp [expr {$X(3) + 0.39}] [expr {$Y(2) + 2.0}]
    set x_sn 11.0
    place::wire metal4 0.3 [expr {$X(3) + 0.39}] [expr {$Y(3) + 0.39}] $x_sn [expr {$Y(3) + 0.39}]
    place::wire metal2 0.2 $x_sn [expr {$Y(3) + 0.39}] $x_sn [expr {$Y(2) + 2.0}]
    place::wire metal4 0.3 $x_sn [expr {$Y(2) + 2.0}] [expr {$X(2) + 2.0}] [expr {$Y(2) + 2.0}]
    foreach y [list [expr {$Y(3) + 0.39}] [expr {$Y(2) + 2.0}]] {
        place::cut via2 $x_sn $y
        place::cut via3 $x_sn $y
        place::rect metal3 [expr {$x_sn - 0.2}] [expr {$y - 0.3}] [expr {$x_sn + 0.2}] [expr {$y + 0.3}]
    }

    set x_l 9.9
    set x_r 12.1
    set y_a [expr {$Y(3) + 1.5}]
    set y_b [expr {$Y(2) + 1.0}]
    set y_c [expr {$Y(3) + 2.0}]
    foreach {x1 x2 y} [list [expr {$X(2) + $unit}] [expr {$x_l + 0.25}] $y_a \
            [expr {$x_r - 0.25}] $X(3) $y_b [expr {$x_r - 0.25}] $X(3) $y_c \
            [expr {$X(2) + $unit}] [expr {$x_l + 0.25}] $y_b] {
        place::rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    }
    place::via m2 m3 $x_l $y_a
    place::via m2 m3 $x_r $y_b
    place::wire metal2 0.2 $x_l $y_a $x_r $y_a $x_r $y_b
    place::via m1 m3 $x_l $y_b
    place::via m1 m3 $x_r $y_c
    place::wire metal1 0.2 $x_l $y_b 10.35 $y_b 10.35 $y_c $x_r $y_c

    # outputs from the left column's bridges, under their own plates and the dummy column to
    # their ports
    set x_bridge [expr {$X(2) - $gap / 2.0}]
    foreach {net y_port x y} [list out_p 18.49 1.4 [expr {$Y(2) + 1.8}] out_n 20.79 0.7 [expr {$Y(3) + 0.6}]] {
        place::via m2 m3 $x_bridge $y
        place::wire metal2 0.2 0.2 $y_port $x $y_port $x $y $x_bridge $y
        place::port $net metal2 0 [expr {$y_port - 0.15}] 0.4 [expr {$y_port + 0.15}]
    }

    # vdd down the right edge
    place::via m1 m2 21.7 [expr {$top - 0.24}]
    place::wire metal2 0.3 21.7 [expr {$top - 0.24}] 21.7 0.9
    place::via m1 m2 21.7 0.9
}
