# fbsw: one-bit feedback DAC

proc draw_fbsw {} {
    place::begin fbsw

    # The reference switches are mirrored about x = axis, bp_p on the left and bp_n on the right.
    set axis 8.11
    set width 18.36
    set height 7.35

    # NMOS gates contacted on top at one level, so the wide devices sit 0.44 lower
    set n_y 1.30
    set p_y 5.26
    set n_sd 1.64
    set n_gate 2.15
    set p_gate 5.44
    set p_sd 5.97

    # channel tracks
    set t1 2.62
    set t2 3.09
    set t3 3.56
    set t4 4.03
    set t5 4.50
    set t6 4.97

    # devices by gate centre, relative to the axis
    foreach {name w l x} {
        XI3n 0.42 0.15 -7.19  XAn2 0.84 0.15 -5.81  XAn1 0.84 0.15 -4.43  XAIn 0.42 0.15 -3.05
        XDPn 0.42 0.15 -1.68  XUPn 0.42 0.15 -0.65  XUNn 0.42 0.15 0.65  XDNn 0.42 0.15 1.68
        XBIn 0.42 0.15 3.05  XBn1 0.84 0.15 4.43  XBn2 0.84 0.15 5.81
        XI2n 0.42 1 7.6  XI1n 0.42 0.5 9.25
    } {
        set y [expr {$w > 0.5 ? $n_y - 0.44 : $n_y}]
        place::device $name nfet_01v8 [expr {$axis + $x - $l / 2.0 - 0.29}] $y N \
            w $w l $l guard 0 topc 1 botc 0
    }
    foreach {name w l x} {
        XI3p 0.84 0.15 -7.19  XAp2 0.42 0.15 -5.81  XAp1 0.42 0.15 -4.43  XAIp 0.84 0.15 -3.05
        XDPp 0.42 0.15 -1.68  XUPp 0.42 0.15 -0.65  XUNp 0.42 0.15 0.65  XDNp 0.42 0.15 1.68
        XBIp 0.84 0.15 3.05  XBp1 0.42 0.15 4.43  XBp2 0.42 0.15 5.81
        XI2p 0.84 1 7.6  XI1p 0.84 0.5 9.25
    } {
        place::device $name pfet_01v8 [expr {$axis + $x - $l / 2.0 - 0.47}] $p_y N \
            w $w l $l guard 0 topc 0 botc 1
    }

    # well and taps
    place::rect nwell 0 $p_y $width $height
    place::tap p 0.2 [expr {$width - 0.2}] 0.28
    place::tap n 0.2 [expr {$width - 0.2}] 7.02 0.15

    # supply rails
    place::port vss metal1 0 0 $width 0.48
    place::port vdd metal1 0 6.75 $width $height

    # sources down to vss, up to vdd
    foreach x {-6.97 -6.03 -3.27 3.27 6.03 8.245 9.645} {
        place::rect metal1 [expr {$axis + $x - 0.115}] 0.3 [expr {$axis + $x + 0.115}] 1.5
    }
    foreach x {-6.97 -6.03 -4.21 -3.27 3.27 4.21 6.03 8.245 9.645} {
        place::rect metal1 [expr {$axis + $x - 0.115}] 6.0 [expr {$axis + $x + 0.115}] 6.9
    }

    # references under the switches, out on the bottom edge
    place::wire locali 0.17 [expr {$axis - 1.90}] 0.80 [expr {$axis + 0.43}] 0.80
    place::wire locali 0.17 [expr {$axis - 0.43}] 1.15 [expr {$axis + 1.90}] 1.15
    foreach {net x y port} {vrefn -1.90 0.80 1  vrefp -0.43 1.15 0  vrefn 0.43 0.80 0  vrefp 1.90 1.15 1} {
        set x [expr {$axis + $x}]
        place::via li m2 $x $y
        place::via m1 m2 $x $p_sd
        place::rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] 1.5
        if {$port} {
            place::wire metal2 0.16 $x 0.08 $x $p_sd
            place::port $net metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
        } else {
            place::wire metal2 0.16 $x $y $x $p_sd
        }
    }

    # bp_p and bp_n straight up from the switch pairs to the top edge
    foreach {x1 x2} {-1.46 -0.87  0.87 1.46} {
        place::rect metal1 [expr {$axis + $x1}] 1.43 [expr {$axis + $x2}] 1.85
        place::rect metal1 [expr {$axis + $x1}] 5.76 [expr {$axis + $x2}] 6.18
    }
    foreach {net x} {bp_p -1.165 bp_n 1.165} {
        set x [expr {$axis + $x}]
        place::wire metal2 0.16 $x $n_sd $x [expr {$height - 0.08}]
        place::via m1 m2 $x $n_sd
        place::via m1 m2 $x $p_sd
        place::port $net metal2 [expr {$x - 0.15}] [expr {$height - 0.3}] [expr {$x + 0.15}] $height
    }

    # series NMOS and parallel PMOS joined in the rows
    foreach {x1 x2} {-5.59 -4.65  4.65 5.59} {
        place::rect metal1 [expr {$axis + $x1}] 1.2 [expr {$axis + $x2}] 1.42
        place::rect metal1 [expr {$axis + $x1}] 5.86 [expr {$axis + $x2}] 6.08
    }

    # gate contacts drawn out to their risers, the same in both rows
    foreach {x1 x2} {
        -7.19 -5.81  -5.12 -4.43  -3.74 -3.05  -2.33 -1.68  -0.65 0.65
        1.68 2.33  3.05 3.74  4.43 5.12  5.81 6.5  7.6 8.3  9.25 9.94
    } {
        place::rect metal1 [expr {$axis + $x1}] 2.01 [expr {$axis + $x2}] 2.24
        place::rect metal1 [expr {$axis + $x1}] 5.325 [expr {$axis + $x2}] 5.555
    }

    # channel tracks
    # up and up_b run on past bp_n, so that both outputs cross every switch gate line.
    foreach {y x1 x2} [list \
        $t1 -7.91 -6.5  $t1 -2.83 1.5 \
        $t2 -2.33 2.83 \
        $t3 -4.65 1.5 \
        $t4 -2.33 4.65 \
        $t5 -5.12 6.955 \
        $t6 -7.41 6.5] {
        place::wire metal1 0.2 [expr {$axis + $x1}] $y [expr {$axis + $x2}] $y
    }

    # metal2 risers with their vias
    foreach {x ys} [list \
        -7.41 [list $n_sd $t6 $p_sd] \
        -6.5 [list $n_gate $t1 $p_gate] \
        -5.12 [list $n_gate $t5 $p_gate] \
        -4.65 [list $t3 $p_sd] \
        -4.21 [list $n_sd $t3] \
        -3.74 [list $n_gate $t3 $p_gate] \
        -2.83 [list $n_sd $t1 $p_sd] \
        -2.33 [list $n_gate $t2] \
        -2.33 [list $t4 $p_gate] \
        0 [list $n_gate $t1] \
        0 [list $t3 $p_gate] \
        2.33 [list $n_gate $t2] \
        2.33 [list $t4 $p_gate] \
        2.83 [list $n_sd $t2 $p_sd] \
        3.74 [list $n_gate $t4 $p_gate] \
        4.21 [list $n_sd $t4] \
        4.65 [list $t4 $p_sd] \
        5.12 [list $n_gate $t5 $p_gate] \
        6.5 [list $n_gate $t6 $p_gate] \
        6.955 [list $n_sd $t5 $p_sd] \
        8.3 [list $n_gate $p_gate] \
        8.855 [list $n_sd $p_sd]] {
        set x [expr {$axis + $x}]
        place::wire metal2 0.16 $x [lindex $ys 0] $x [lindex $ys end]
        foreach y $ys {
            place::via m1 m2 $x $y
        }
    }

    # the two up_b risers, and the two down_b risers, meet on their track
    foreach {x1 x2 y} [list -4.65 -4.21 $t3  4.21 4.65 $t4] {
        foreach layer {metal1 metal2} {
            place::rect $layer [expr {$axis + $x1 - 0.16}] [expr {$y - 0.16}] \
                [expr {$axis + $x2 + 0.16}] [expr {$y + 0.16}]
        }
    }

    # phi2_b: the second inverter's gate riser joins the first inverter's output
    place::wire metal2 0.2 [expr {$axis + 8.3}] $t3 [expr {$axis + 8.855}] $t3

    # d in on the left edge, phi2 up from the bottom edge
    place::via m1 m2 [expr {$axis - 7.91}] $t1
    place::port d metal2 0 [expr {$t1 - 0.15}] [expr {$axis - 7.75}] [expr {$t1 + 0.15}]
    set x [expr {$axis + 9.94}]
    place::wire metal2 0.16 $x 0.08 $x $p_gate
    place::via m1 m2 $x $n_gate
    place::via m1 m2 $x $p_gate
    place::port phi2 metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
}
