# comparator: StrongARM latch with buffered SR latch

proc draw_comparator {} {
    place::begin comparator

    # The latch is mirrored about x = axis; the SR latch sits to its right.
    set axis 8.6
    set width 22.95
    set height 6.15

    # rows, with every gate contacted on the channel side
    set n_y 0.95
    set p_y 4.44
    set n_sd 1.29
    set n_gate 1.80
    set p_gate 4.62
    set p_sd 5.15

    # channel tracks
    set t1 2.27
    set t2 2.74
    set t3 3.21
    set t4 3.68
    set t5 4.15

    # devices by gate centre, relative to the axis
    foreach {name l x} {
        XBnn 0.5 -7.81  XMln 0.5 -6.43  XMip 0.15 -5.225  XMt 8 0
        XMin 0.15 5.225  XMlp 0.5 6.43  XBpn 0.5 7.81
        XQn1 0.5 9.21  XQn2 0.5 10.59  XSn2 0.5 11.97  XSn1 0.5 13.35
    } {
        place::device $name nfet_01v8 [expr {$axis + $x - $l / 2.0 - 0.29}] $n_y N \
            w 0.42 l $l guard 0 topc 1 botc 0
    }
    foreach {name l x} {
        XBnp 0.5 -4.83  XMun 0.5 -3.45  XMrn 0.5 -2.07  XMrdn 0.5 -0.69
        XMrdp 0.5 0.69  XMrp 0.5 2.07  XMup 0.5 3.45  XBpp 0.5 4.83
        XQp1 2 6.96  XQp2 2 9.84  XSp2 0.5 11.97  XSp1 0.5 13.35
    } {
        place::device $name pfet_01v8 [expr {$axis + $x - $l / 2.0 - 0.47}] $p_y N \
            w 0.42 l $l guard 0 topc 0 botc 1
    }

    # well and taps
    place::rect nwell 0 $p_y $width $height
    place::tap p 0.2 [expr {$width - 0.2}] 0.28
    place::tap n 0.2 [expr {$width - 0.2}] 5.80 0.15

    # supply rails
    place::port vss metal1 0 0 $width 0.48
    place::port vdd metal1 0 5.50 $width $height

    # sources down to vss, up to vdd
    foreach x {-7.415 -4.145 7.415 8.815 10.985 11.575 13.745} {
        place::rect metal1 [expr {$axis + $x - 0.115}] 0.3 [expr {$axis + $x + 0.115}] 1.2
    }
    foreach x {-5.225 -3.845 -1.675 -0.295 0.295 1.675 3.845 5.225 5.815 13.745} {
        place::rect metal1 [expr {$axis + $x - 0.115}] 5.0 [expr {$axis + $x + 0.115}] 5.6
    }

    # tail, under the NMOS row
    place::wire locali 0.17 [expr {$axis - 5.005}] 0.78 [expr {$axis + 5.005}] 0.78
    foreach x {-5.005 5.005} {
        place::cut mcon [expr {$axis + $x}] 0.78
        place::rect metal1 [expr {$axis + $x - 0.115}] 0.78 [expr {$axis + $x + 0.115}] 1.2
    }

    # neighbouring drains joined in the rows
    foreach {x1 x2} {-6.035 -5.445  4.145 5.005  5.445 6.035  9.605 10.195  12.365 12.955} {
        place::rect metal1 [expr {$axis + $x1}] 1.18 [expr {$axis + $x2}] 1.40
    }
    foreach {x1 x2} {-3.055 -2.465  2.465 3.055  8.105 8.695  12.365 12.955} {
        place::rect metal1 [expr {$axis + $x1}] 5.04 [expr {$axis + $x2}] 5.26
    }

    # channel tracks
    # reset runs on past inp, so that both inputs cross set and reset alike.
    foreach {y x1 x2} [list \
        $t1 -6.035 -1.085  $t1 1.085 6.035  $t1 10.195 13.95 \
        $t2 -8.205 13.35 \
        $t3 -5.6 9.21 \
        $t4 -6.43 7.81  $t4 9.84 13.95 \
        $t5 -7.81 6.43] {
        place::wire metal1 0.2 [expr {$axis + $x1}] $y [expr {$axis + $x2}] $y
    }

    # metal2 risers with their vias
    foreach {x ys} [list \
        -8.205 [list $n_sd $t2] \
        -7.81 [list $n_gate $t5] \
        -6.825 [list $n_sd $t5] \
        -6.43 [list $n_gate $t4] \
        -6.035 [list $n_sd $t1] \
        -4.83 [list $t5 $p_gate] \
        -3.45 [list $t4 $p_gate] \
        -3.055 [list $t5 $p_sd] \
        -1.085 [list $t1 $p_sd] \
        1.085 [list $t1 $p_sd] \
        3.055 [list $t4 $p_sd] \
        3.45 [list $t5 $p_gate] \
        4.83 [list $t4 $p_gate] \
        6.035 [list $n_sd $t1] \
        6.43 [list $n_gate $t5] \
        6.825 [list $n_sd $t4] \
        7.3 [list $t3 $p_gate] \
        7.81 [list $n_gate $t4] \
        8.205 [list $n_sd $t3] \
        9.21 [list $n_gate $t3] \
        9.84 [list $t4 $p_gate] \
        10.195 [list $n_sd $t1] \
        10.59 [list $n_gate $t4] \
        10.985 [list $t1 $p_sd] \
        11.575 [list $t4 $p_sd] \
        11.97 [list $n_gate $t1 $p_gate] \
        12.365 [list $n_sd $t4] \
        13.35 [list $n_gate $t2 $p_gate]] {
        set x [expr {$axis + $x}]
        place::wire metal2 0.16 $x [lindex $ys 0] $x [lindex $ys end]
        foreach y $ys {
            place::via m1 m2 $x $y
        }
    }

    # The buffer drains step away from the inputs before going down, to keep set and reset off
    # inp and inn.
    foreach {x1 x2 y} [list -4.435 -4.0 $t2  4.435 4.0 $t3] {
        set x1 [expr {$axis + $x1}]
        set x2 [expr {$axis + $x2}]
        place::via m1 m2 $x1 $p_sd
        place::wire metal2 0.16 $x1 $p_sd $x2 $p_sd $x2 $y
        place::via m1 m2 $x2 $y
    }

    # clk on the axis: in over the vss rail, up to the tail gate and the precharge gates
    place::port clk metal2 0 0.09 0.4 0.39
    place::wire metal2 0.3 0.15 0.24 $axis 0.24
    place::wire metal2 0.2 $axis 0.24 $axis $p_gate
    place::via m1 m2 $axis $n_gate
    place::via m1 m2 $axis $p_gate
    place::rect metal1 [expr {$axis - 2.30}] [expr {$p_gate - 0.115}] [expr {$axis + 2.30}] [expr {$p_gate + 0.115}]

    # inputs straight down from the top edge to the pair's gates
    foreach {net x} {inp -5.225 inn 5.225} {
        set x [expr {$axis + $x}]
        place::wire metal2 0.16 $x $n_gate $x [expr {$height - 0.08}]
        place::via m1 m2 $x $n_gate
        place::port $net metal2 [expr {$x - 0.15}] [expr {$height - 0.3}] [expr {$x + 0.15}] $height
    }

    # outputs on the right edge
    foreach {net y} [list q $t1 qb $t4] {
        place::via m1 m2 [expr {$width - 0.4}] $y
        place::port $net metal2 [expr {$width - 0.56}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }
}
