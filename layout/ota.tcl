# ota: folded cascode with switched-capacitor common-mode feedback

namespace eval ota {
    # device sizes in um, one line a device group
    variable size {
        XMu  {w 4 l 4}
        XMb  {w 4 l 4}
        XMt  {w 4 l 4}
        XMt3 {w 4 l 8}
        XMi  {w 2.5 l 4}
        XMcp {w 4 l 2}
        XMpf {w 4 l 4}
        XMpc {w 1 l 8}
        XMs  {w 2 l 4}
        XMs3 {w 2 l 8}
        XMbn {w 2 l 4}
        XMbc {w 8 l 1}
        XMcn {w 0.5 l 2}
        XS   {w 0.42 l 0.15}
        XD2  {w 0.42 l 0.15}
        XIn  {w 0.42 l 0.15}
        XIp  {w 0.84 l 0.15}
        XC   {w 2.09 l 2.09}
    }
    variable axis 13.0
    variable box
    variable strips
}

proc ota::get {device key} {
    variable size
    dict get [dict get $size $device] $key
}

# A device at x y that remembers its box and its diffusion strips' centres
proc ota::device {name type x y orient args} {
    variable box
    variable strips
    set placed [place::device $name $type $x $y $orient {*}$args guard 0]
    set box($name) $placed
    lassign $placed x1 y1 x2 y2
    set strips($name) {}
    if {![dict exists $args nf]} {
        return $placed
    }
    set fingers [dict get $args nf]
    set edge [expr {[string match p* $type] ? 0.325 : 0.145}]
    set pitch [expr {($x2 - $x1 - 2 * $edge) / $fingers}]
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips($name) [expr {$x1 + $edge + $k * $pitch}]
    }
    if {$orient in {FN S}} {
        set strips($name) [lreverse $strips($name)]
    }
    return $placed
}

# A device turned a quarter (90 clockwise or 270) with its lower-left corner at x y
proc ota::column {name type x y turn args} {
    place::device $name $type 0 0 N {*}$args guard 0
    select cell $name
    clockwise $turn
    select cell $name
    lassign [box values] x1 y1
    move e [expr {[place::grid $x] - $x1}]
    move n [expr {[place::grid $y] - $y1}]
    select clear
}

# A tap strip 0.4 um high from x1 to x2 with its lower edge at y, contacted up to metal1
proc ota::tap {kind x1 y x2} {
    set diff [expr {$kind eq "p" ? "psubstratepdiff" : "nsubstratendiff"}]
    set contact [expr {$kind eq "p" ? "psubstratepcontact" : "nsubstratencontact"}]
    place::rect $diff $x1 $y $x2 [expr {$y + 0.4}]
    place::rect $contact [expr {$x1 + 0.12}] [expr {$y + 0.115}] [expr {$x2 - 0.12}] [expr {$y + 0.285}]
    place::rect locali [expr {$x1 + 0.04}] [expr {$y + 0.035}] [expr {$x2 - 0.04}] [expr {$y + 0.365}]
    place::rect viali [expr {$x1 + 0.2}] [expr {$y + 0.115}] [expr {$x2 - 0.2}] [expr {$y + 0.285}]
    place::rect metal1 $x1 [expr {$y - 0.05}] $x2 [expr {$y + 0.45}]
}

# A via1 narrowed across the strip, for strips at the minimum pitch
proc ota::via1 {x y} {
    place::rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    place::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    place::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc ota::x {name k} {
    variable strips
    lindex $strips($name) $k
}

proc draw_ota {} {
    set ax $ota::axis
    set top 32.5

    # The bias units and both tail units share one row, and the sinks and the pair are drawn
    # one device a side, so other counts need a new row rather than a silent mismatch.
    foreach name {XMu XMb} {
        if {[ota::get $name w] != [ota::get XMt w] || [ota::get $name l] != [ota::get XMt l]} {
            error "ota: $name must have the tail unit's size"
        }
    }

    place::begin ota

    # NMOS: l=4 sinks vss|fold_p|vss|fold_n|vss, the longer sinks over them, the cascodes
    # on end beside the sinks, the bias stack left of the pair and its diode above it
    set l [ota::get XMs l]
    set width [expr {4 * ($l + 0.29) + 0.29}]
    ota::device XMs nfet_01v8 [expr {$ax - $width / 2}] 0.75 N \
        w [ota::get XMs w] l $l nf 4 topc 1 botc 0
    set l [ota::get XMs3 l]
    ota::device XMsp3 nfet_01v8 [expr {$ax - 0.135 - $l - 0.58}] 3.3 N \
        w [ota::get XMs3 w] l $l nf 1 topc 0 botc 0
    ota::device XMsn3 nfet_01v8 [expr {$ax + 0.135}] 3.3 N \
        w [ota::get XMs3 w] l $l nf 1 topc 0 botc 0
    ota::device XMbc nfet_01v8 0.2 5.76 N w [expr {[ota::get XMbc w] / 2}] l [ota::get XMbc l] nf 2
    ota::column XMbn nfet_01v8 0.2 10.9 90 w [ota::get XMbn w] l [ota::get XMbn l] nf 1
    set l [ota::get XMcn l]
    ota::column XMcnp nfet_01v8 2.6 0.85 90 w [ota::get XMcn w] l $l nf 1
    ota::column XMcnn nfet_01v8 [expr {2 * $ax - 2.6 - 1.38}] 0.85 90 w [ota::get XMcn w] l $l nf 1

    # Input pair, one device a side, mirrored. Each gate has one short head at its lower
    # inner corner, off the well's middle; the tail strips meet on the axis.
    set w [ota::get XMi w]
    set l [ota::get XMi l]
    set wi [expr {$l + 0.94}]
    ota::device XMin pfet_01v8_lvt [expr {$ax - $wi}] 7.29 N w $w l $l nf 1 topc 0 botc 0
    ota::device XMip pfet_01v8_lvt $ax 7.29 N w $w l $l nf 1 topc 0 botc 0
    foreach {x y1 y2 yc} {11.6 7.6 7.115 7.28 14.4 7.6 7.115 7.28} {
        place::rect poly [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
        place::rect polycont [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
        place::rect locali [expr {$x - 0.165}] [expr {$yc - 0.085}] [expr {$x + 0.165}] [expr {$yc + 0.085}]
        place::cut mcon $x $yc
    }

    # PMOS rows: bias units and tail units, then the cascodes beside the top sources, then the
    # long tail unit between the capacitor columns
    set l [ota::get XMt l]
    set width [expr {4 * ($l + 0.29) + 0.65}]
    ota::device XMt pfet_01v8 [expr {$ax - $width / 2}] 10.9 N \
        w [ota::get XMt w] l $l nf 4 topc 1 botc 0
    set l [ota::get XMpf l]
    set width [expr {2 * ($l + 0.29) + 0.65}]
    set xf [expr {$ax - $width / 2}]
    ota::device XMpf pfet_01v8 $xf 16.3 N w [ota::get XMpf w] l $l nf 2 topc 1 botc 0
    set l [ota::get XMcp l]
    set x [expr {$xf - 0.485 - $l - 0.94}]
    ota::device XMcpp pfet_01v8_lvt $x 16.3 N w [ota::get XMcp w] l $l nf 1 topc 1 botc 0
    ota::device XMcpn pfet_01v8_lvt [expr {2 * $ax - $x - $l - 0.94}] 16.3 N \
        w [ota::get XMcp w] l $l nf 1 topc 1 botc 0
    set l [ota::get XMt3 l]
    ota::device XMt3 pfet_01v8 [expr {$ax - ($l + 0.94) / 2}] 21.6 N \
        w [ota::get XMt3 w] l $l nf 1 topc 1 botc 0

    # The cmfb parts of the top sources stand on end in the outer columns, so that their
    # length may change without moving anything else, up to 11 um where the left column
    # meets the NMOS diode. The head is on the outer side.
    set l [ota::get XMpc l]
    set yc [expr {28.0 - $l - 0.94}]
    ota::column XMpc_p pfet_01v8 2.01 $yc 270 w [ota::get XMpc w] l $l nf 1 topc 1 botc 0
    ota::column XMpc_n pfet_01v8 22.18 $yc 90 w [ota::get XMpc w] l $l nf 1 topc 1 botc 0

    # capacitors: sense under refresh, one column a side
    set w [ota::get XC w]
    set l [ota::get XC l]
    ota::device XCcp cap_mim_m3_1 4.1 21.6 N w $w l $l
    ota::device XCrp cap_mim_m3_1 4.1 25.29 N w $w l $l
    ota::device XCcn cap_mim_m3_1 17.95 21.6 FN w $w l $l
    ota::device XCrn cap_mim_m3_1 17.95 25.29 FN w $w l $l

    # Switch rows, NMOS under PMOS, mirrored about the axis; the inverters at the left end,
    # the dummy under the rows near the axis
    set yn 28.3
    set yq 29.85
    set w [ota::get XS w]
    set l [ota::get XS l]
    ota::device XIn nfet_01v8 4.3 $yn N w [ota::get XIn w] l [ota::get XIn l] nf 2
    ota::device XAnp nfet_01v8 6.15 $yn N w $w l $l nf 2
    ota::device XBnp nfet_01v8 8.0 $yn FN w $w l $l nf 2
    ota::device XBnn nfet_01v8 16.75 $yn N w $w l $l nf 2
    ota::device XAnn nfet_01v8 18.6 $yn FN w $w l $l nf 2
    ota::device XIp pfet_01v8 4.12 $yq N w [ota::get XIp w] l [ota::get XIp l] nf 2
    ota::device XApp pfet_01v8 5.97 $yq N w $w l $l nf 2
    ota::device XBpp pfet_01v8 7.82 $yq FN w $w l $l nf 2
    ota::device XBpn pfet_01v8 16.57 $yq N w $w l $l nf 2
    ota::device XApn pfet_01v8 18.42 $yq FN w $w l $l nf 2
    ota::device XD2 nfet_01v8 14.2 26.85 N w [ota::get XD2 w] l [ota::get XD2 l] nf 1 topc 1 botc 0

    # wells and taps
    place::rect nwell 8.06 7.29 17.94 10.9
    place::rect nwell 3.9 10.9 22.1 16.0
    place::rect nwell 2.0 16.0 24 21.2
    place::rect nwell 8.35 21.0 17.65 21.7
    place::rect nwell 2.0 29.7 24 $top
    ota::tap p 0.2 0.14 23.8
    ota::tap p 8.7 26.85 13.7
    ota::tap n 4.3 15.86 21.7
    ota::tap n 2.3 [expr {$top - 0.6}] 23.7

    # rails
    place::rect metal1 0 0 24 0.5
    place::port vss metal2 0 0 24 0.5
    place::rect m2contact 0.3 0.12 23.7 0.38
    place::rect metal1 0 [expr {$top - 0.5}] 24 $top
    place::port vdd metal2 0 [expr {$top - 0.5}] 24 $top
    place::rect m2contact 0.3 [expr {$top - 0.38}] 23.7 [expr {$top - 0.12}]

    # vss: sink sources to the rail, the diode's source down the left edge, a spine on the
    # axis up to the switch rows' tap, on metal4 but for metal3 across sum_n's track
    foreach k {0 2 4} {
        set x [ota::x XMs $k]
        place::rect metal1 [expr {$x - 0.115}] 0.5 [expr {$x + 0.115}] 0.95
    }
    place::rect metal1 4.305 2.8 4.445 3.6
    place::rect metal1 21.555 2.8 21.695 3.6
    place::via m1 m2 1.1 11.045
    place::wire metal2 0.2 1.1 15.95 1.1 0.25
    ota::tap p 0.2 15.75 1.7
    place::via m1 m2 1.1 15.95
    place::via m2 m4 $ax 0.4
    place::wire metal4 0.3 $ax 0.4 $ax 4.6
    place::via m3 m4 $ax 4.6
    place::wire metal3 0.3 $ax 4.6 $ax 6.9
    place::via m3 m4 $ax 6.9
    place::wire metal4 0.3 $ax 6.9 $ax 27.05
    place::via m1 m4 $ax 27.05
    place::rect metal1 4.8 27.95 10.0 28.15
    place::rect metal1 9.8 27.25 10.0 28.15

    # vbn: the long sinks' gates run into the heads of the row under them; one bar over the
    # heads, the diode's strips and heads down to it
    foreach name {XMsp3 XMsn3} {
        lassign $ota::box($name) x1 - x2
        place::rect poly [expr {$x1 + 0.29}] 3.2 [expr {$x2 - 0.29}] 3.35
    }
    place::rect metal1 [expr {[lindex $ota::box(XMs) 0] + 0.31}] 3.04 [expr {[lindex $ota::box(XMs) 2] - 0.31}] 3.27
    place::via m1 m3 2.925 8.0
    place::wire metal3 0.3 0.4 8.0 2.925 8.0
    place::rect metal1 0.25 15.1 0.7 15.45
    place::via m1 m3 0.365 12.0
    place::via m1 m3 0.4 8.0
    place::wire metal3 0.3 0.365 12.0 0.365 8.0 0.4 8.0 0.4 4.3 4.85 4.3 4.85 3.155
    place::via m1 m3 4.85 3.155

    # vbnc: the stack's heads, a metal2 line along the bottom to both cascodes' gates
    place::rect metal1 0.51 5.81 2.76 6.04
    place::rect metal1 1.52 6.0 1.75 6.25
    place::via m1 m2 1.635 5.925
    place::wire metal2 0.2 1.635 5.925 1.635 1.55 22.185 1.55
    place::via m1 m2 3.815 1.55
    place::via m1 m2 22.185 1.55
    place::rect metal1 0.51 10.36 2.76 10.59
    place::rect metal1 1.52 10.15 1.75 10.4
    place::via m1 m2 1.635 10.475
    place::wire metal2 0.2 1.635 10.475 [ota::x XMt 0] 10.475 [ota::x XMt 0] 11.6
    place::via m1 m2 [ota::x XMt 0] 11.6

    # folding nodes: a metal2 riser a side from the l=4 sink to the pair, branches to the
    # long sink's strip and to the cascode's source
    foreach xa [list [ota::x XMs 1] [ota::x XMs 3]] xb [list [ota::x XMsp3 1] [ota::x XMsn3 0]] \
            xi [list [ota::x XMin 0] [ota::x XMip 1]] xc {3.29 22.71} {
        place::via m1 m2 $xa 2.3
        place::wire metal2 0.2 $xa 2.3 $xa 6.2 $xi 6.2 $xi 7.85
        place::via m1 m2 $xi 7.85
        place::via m1 m2 $xc 3.285
        place::wire metal2 0.2 $xc 3.285 $xc 2.3 $xa 2.3
        place::wire metal2 0.2 $xa 4.43 $xb 4.43
        place::via m1 m2 $xb 4.43
    }

    # tail: the pair's strips joined, up to the tail units' strip and on to the long unit
    place::rect metal1 12.56 7.6 13.44 10.1
    place::rect metal1 12.885 10.1 13.115 11.3
    place::via m1 m2 $ax 14.9
    place::wire metal2 0.2 $ax 14.9 $ax 21.4 [ota::x XMt3 0] 21.4 [ota::x XMt3 0] 22.2
    place::via m1 m2 [ota::x XMt3 0] 22.2

    # Summing nodes: both tracks run under the pair, sum_n on metal4 nearer the sinks and
    # sum_p on metal3 above it, so that each sees the sinks' gates about as much. sum_n's
    # track is the longer, and the stub up the right edge gives sum_p the same substrate
    # capacitance. No other metal runs beside them; the outputs cross them on metal2 and
    # the vss spine on metal3.
    place::via m1 m4 11.6 7.28
    place::wire metal4 0.38 11.6 7.28 11.6 5.9
    place::wire metal4 0.3 11.6 5.9 21.0 5.9
    place::via m3 m4 21.0 5.9
    place::wire metal3 0.3 21.0 5.9 21.0 8.53 23.75 8.53
    place::port sum_n metal3 23.5 8.38 24 8.68
    place::via m1 m3 14.4 7.28
    place::wire metal3 0.3 14.4 7.28 14.4 7.15 19.3 7.15
    place::via m3 m4 19.3 7.15
    place::wire metal4 0.3 19.3 7.15 19.3 10.0 23.6 10.0
    place::via m3 m4 23.6 10.0
    place::wire metal3 0.3 23.6 10.0 23.6 13.3
    place::rect metal3 23.41 9.81 24 10.57
    place::port sum_p metal3 23.5 10.27 24 10.57

    # bias gate: a bar on each PMOS row, joined on a metal3 riser, the unit's diode at the end;
    # the port in through the cascode row's bar
    place::rect metal1 4.585 15.385 [expr {[ota::x XMt 4] + 0.115}] 15.615
    place::rect metal1 [expr {[ota::x XMt 4] - 0.115}] 15.1 [expr {[ota::x XMt 4] + 0.115}] 15.615
    place::rect metal1 5.45 20.815 20.55 21.045
    foreach y {15.5 20.93 26.23} {
        place::via m1 m3 13.75 $y
    }
    place::wire metal3 0.3 13.75 15.5 13.75 28.5
    place::via m2 m3 13.75 28.5
    place::via m2 m3 0.3 24.25
    place::wire metal2 0.2 0.3 24.25 1.0 24.25 1.0 20.93 5.6 20.93
    place::via m1 m2 5.6 20.93
    place::wire metal3 0.3 0.15 24.25 0.9 24.25
    place::port ib metal3 0 24.1 0.5 24.4

    # vdd: tail-row sources to the tap over the bias bar, two metal4 spines to the rail
    foreach k {1 3} {
        set x [ota::x XMt $k]
        place::via m1 m2 $x 14.9
        place::via m1 m2 $x 16.06
        place::wire metal2 0.2 $x 14.9 $x 16.06
    }
    place::rect metal1 12.885 16.25 13.115 16.7
    foreach x {10.9 15.1} {
        place::via m1 m4 $x 16.06
        place::wire metal4 0.3 $x 16.06 $x [expr {$top - 0.4}]
        place::via m2 m4 $x [expr {$top - 0.4}]
    }
    set x [ota::x XMt3 1]
    place::via m1 m2 $x 22.5
    place::wire metal2 0.2 $x 22.5 15.1 22.5
    place::via m2 m4 15.1 22.5

    # top_p, top_n: cascode source to top source in metal1, metal2 out to the column's foot;
    # the column's other end up to the rail on metal2
    place::rect metal1 7.46 16.75 8.825 16.98
    place::rect metal1 17.175 16.75 18.54 16.98
    set y [expr {$yc + 0.325}]
    foreach xs {7.575 18.425} xc {3.0 23.0} xv {3.5 22.5} {
        place::via m1 m2 $xs 16.865
        place::wire metal2 0.2 $xs 16.865 $xc 16.865 $xc $y
        place::via m1 m2 $xc $y
        place::via m1 m2 $xv 27.675
        place::wire metal2 0.2 $xv 27.675 $xv [expr {$top - 0.4}]
    }

    # cmfb: column heads to the sense plates beside them and the plates joined across the
    # axis, on metal2 under the plates; the switch strips and the dummy drop onto it
    foreach xh {2.18 23.82} xs {7.3 18.7} {
        place::via m1 m2 $xh 22.8
        place::via m2 m3 $xs 22.8
    }
    place::wire metal2 0.2 2.18 22.8 7.3 22.8 7.3 24.8 18.7 24.8 18.7 22.8 23.82 22.8

    # outputs: metal4 from the cascode to the port and up beside the pair, on metal2 where it
    # crosses the summing tracks, through the PMOS cascode to the sense plate, then round the
    # refresh capacitor to the switch
    foreach x {5.285 20.715} xp {8.71 17.29} xo {4.0 22.0} xs {6.295 19.705} xr {7.6 18.4} xd {3.29 22.71} {
        place::via m1 m4 $xd 0.995
        place::via m1 m4 $x 18.6
        place::wire metal4 0.3 $xd 0.995 $xp 0.995
        place::rect metal4 [expr {$xp - 0.19}] 0.16 [expr {$xp + 0.19}] 1.145
        place::wire metal4 0.3 $xr 0.995 $xr 4.9
        place::via m2 m4 $xr 4.9
        place::wire metal2 0.2 $xr 4.9 $xr 11.3
        place::via m2 m4 $xr 11.3
        place::wire metal4 0.3 $xr 11.3 $xr 16.06 $x 16.06 $x 22.3
        place::via m3 m4 $xp 0.35
        place::wire metal4 0.3 [expr {$x + ($x < $ax ? -0.6 : 0.6)}] 23.3 $xo 23.3 $xo 31.55 $xs 31.55
        place::wire metal2 0.14 $xs [expr {$yq + 0.71}] $xs 31.55
        place::via m2 m4 $xs 31.55
    }
    place::port out_p metal3 8.52 0 8.90 0.70
    place::port out_n metal3 17.10 0 17.48 0.70

    # switch strips: NMOS to PMOS on metal2
    set n [expr {$yn + 0.65}]
    set p [expr {$yq + 0.71}]
    foreach {lower upper} {XIn XIp XAnp XApp XBnp XBpp XBnn XBpn XAnn XApn} {
        foreach k {0 1 2} {
            if {$lower eq "XIn" && $k == 1} continue
            set x [ota::x $lower $k]
            ota::via1 $x $n
            ota::via1 $x $p
            place::wire metal2 0.14 $x $n $x $p
        }
    }

    # refresh plates to the switches; the metal3 in each via stays 1.2 um from the plates
    foreach xt {6.0 20.0} xr {6.775 19.225} xb {7.79 18.21} xg {8.625 17.375} {
        place::wire metal4 0.3 $xt 27.2 $xr 27.2 $xr 29.31
        place::rect metal2 [expr {$xr - 0.185}] 28.79 [expr {$xr + 0.185}] 29.5
        place::rect metal2 [expr {$xg - 0.185}] 28.79 [expr {$xg + 0.185}] 29.5
        place::via m2 m4 $xr 29.31
        place::wire metal4 0.3 $xb 27.5 $xb 29.31 $xg 29.31
        place::via m2 m4 $xg 29.31
    }

    # vocm and ib bars on metal3, the cmfb strips down to the cmfb line
    foreach x {7.255 18.745} {
        place::wire metal2 0.14 $x $p $x 30.65
        place::via m2 m3 $x 30.65
    }
    place::wire metal3 0.3 0.3 30.65 22.4 30.65
    place::via m2 m3 0.3 26.2
    place::wire metal2 0.2 0.3 26.2 0.3 30.65
    place::via m2 m3 0.3 30.65
    place::wire metal3 0.3 0.15 26.2 0.9 26.2
    place::port vocm metal3 0 26.05 0.5 26.35
    foreach x {8.145 17.855} {
        place::wire metal2 0.14 $x $p $x 31.3
        place::via m2 m3 $x 31.3
    }
    place::wire metal2 0.2 13.75 28.5 13.75 31.3
    place::via m2 m3 13.75 31.3
    place::wire metal3 0.3 8.145 31.3 17.855 31.3
    foreach x {9.105 16.895} {
        place::wire metal2 0.14 $x $n $x 24.8
    }

    # clocks: phi1 and phi2 in from the left edge to the NMOS bars and the inverter's gates
    set b1 [expr {$yn + 0.165}]
    set b2 [expr {$yn + 1.135}]
    set c1 [expr {$yq + 0.18}]
    set c2 [expr {$yq + 1.24}]
    set c3 [expr {$yq + 1.66}]
    place::rect metal1 2.14 [expr {$b1 - 0.115}] 19.85 [expr {$b1 + 0.115}]
    place::rect metal1 2.74 [expr {$b2 - 0.115}] 19.85 [expr {$b2 + 0.115}]
    place::rect metal1 2.14 [expr {$c1 - 0.115}] 4.83 [expr {$c1 + 0.115}]
    place::rect metal1 2.74 [expr {$c3 - 0.115}] 5.31 [expr {$c3 + 0.115}]
    foreach x {2.3 2.9} y1 [list $b1 $b2] y2 [list $c1 $c3] yp {27.9 28.7} {
        place::via m1 m2 $x $y1
        place::via m1 m2 $x $y2
        place::via m2 m3 $x $yp
        place::wire metal2 0.2 $x $yp $x $y2
    }
    place::wire metal3 0.3 0.5 27.9 2.3 27.9
    place::port phi1 metal3 0 27.75 0.92 28.05
    place::wire metal3 0.3 0.7 28.7 2.9 28.7
    place::port phi2 metal3 0 28.55 1.37 28.85

    # phi1_b and phi2_b: PMOS bars from the inverter, phi1_b over the inverter on metal3 and
    # on to the dummy's gate
    place::rect metal1 5.74 [expr {$c1 - 0.115}] 20.03 [expr {$c1 + 0.115}]
    place::rect metal1 5.29 [expr {$c2 - 0.115}] 20.75 [expr {$c2 + 0.115}]
    # The inverter's phi2_b strip runs beside out_p's; a matching phi2_b stub beside out_n's
    # keeps the clock's coupling into the two outputs equal.
    place::via m1 m2 20.595 $c2
    place::wire metal2 0.14 20.595 $c2 20.595 [expr {$yn + 0.65}]
    set x [ota::x XIn 0]
    place::via m2 m3 $x $c1
    place::wire metal3 0.3 $x $c1 5.9 $c1
    place::via m1 m3 5.9 $c1
    place::rect metal1 14.42 27.56 14.71 28.06
    place::via m1 m2 14.565 27.9
    place::wire metal2 0.2 14.565 27.9 14.565 $c1
    place::via m1 m2 14.565 $c1

    # dummy's strips to the cmfb line
    place::rect metal1 14.23 26.55 14.9 26.75
    place::rect metal1 14.23 26.55 14.46 27.0
    place::rect metal1 14.67 26.55 14.9 27.0
    place::via m1 m2 14.565 26.65
    place::wire metal2 0.2 14.565 26.65 14.565 24.8

    # inverter supplies
    set x [ota::x XIn 1]
    ota::via1 $x $n
    place::wire metal2 0.14 $x $n $x 28.05
    place::via m1 m2 $x 28.05
    place::via m1 m2 $x [expr {$yq + 0.92}]
    place::wire metal2 0.2 $x [expr {$yq + 0.92}] $x [expr {$top - 0.4}]

    # inner nets for the benches
    place::label tail metal2 $ax 20.0
    place::label cmfb metal2 12.0 24.8
    place::label fold_p metal2 10.7 4.43
    place::label fold_n metal2 15.3 4.43
    place::label top_p metal2 5.0 16.865
    place::label top_n metal2 21.0 16.865
    place::label vbn metal1 10.0 3.15
    place::label vbnc metal2 12.0 1.55
}
