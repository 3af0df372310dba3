# integrator: MIM array with its dummy ring, bottom- and top-plate switches, phase generator

namespace eval integrator {
    variable origin
    variable axis
    variable exits
    variable pitch_x 5.09
    variable pitch_y 3.63
    variable lane 1.0
    variable margin 1.5
}

# One 10 fF unit with its metal3 plate's lower-left corner at x y of the array, mirrored on the
# right half so that its bottom-plate strip faces the middle
proc integrator::unit {name x y flip} {
    variable origin
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 2.09 l 2.09 nx 1 ny 1
    select cell $name
    if {$flip} {
        sideways
        select cell $name
    }
    lassign [box values] x1 y1
    lassign $origin ox oy
    move e [expr {[core::grid [expr {$ox + $x}]] - $x1}]
    move n [expr {[core::grid [expr {$oy + $y}]] - $y1}]
    select clear
}

# Metal4 wire through segment ends on the left half, drawn mirrored on the right
proc integrator::wire {side x1 y1 x2 y2} {
    variable origin
    variable axis
    lassign $origin ox oy
    if {$side eq "right"} {
        set x1 [expr {2 * $axis - $x1}]
        set x2 [expr {2 * $axis - $x2}]
    }
    core::paint_box metal4 [expr {$ox + min($x1, $x2) - 0.15}] [expr {$oy + min($y1, $y2) - 0.15}] \
        [expr {$ox + max($x1, $x2) + 0.15}] [expr {$oy + max($y1, $y2) + 0.15}]
}

proc integrator::fill {side x1 y1 x2 y2} {
    variable origin
    variable axis
    lassign $origin ox oy
    if {$side eq "right"} {
        lassign [list [expr {2 * $axis - $x2}] [expr {2 * $axis - $x1}]] x1 x2
    }
    core::paint_box metal3 [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
}

# A wire's end on the array's bottom edge, taken down to the net's track
proc integrator::drop {side net x} {
    variable origin
    variable axis
    variable exits
    lassign $origin ox oy
    if {$side eq "right"} {
        set x [expr {2 * $axis - $x}]
    }
    set name array[llength [array names exits]]
    set exits($name) $net
    core::pad $name pin [expr {$ox + $x - 0.15}] $oy [expr {$ox + $x + 0.15}] [expr {$oy + 0.3}] down
}

proc integrator::pins {net} {
    variable exits
    lmap name [lsort -dictionary [array names exits]] {
        if {$exits($name) ne $net} continue
        string cat $name .pin
    }
}

proc integrator::extent {} {
    variable pitch_x
    variable pitch_y
    variable lane
    variable margin
    list [expr {2 * (2 * $pitch_x + 4.38 + 4 * $lane + $margin)}] [expr {5 * $pitch_y + 2.49}]
}

# 6 x 6 units: Cs on the diagonals of the middle 2 x 2, Ci on point-symmetric pairs around it
# and dummies outside. The halves are mirror images with the two sides' nets exchanged, so
# every route to sum_p has a twin to sum_n. All nets leave through the bottom edge.
proc integrator::capacitors {x y} {
    variable origin
    variable axis
    variable exits
    variable pitch_x
    variable pitch_y
    variable lane
    variable margin
    array unset exits
    set origin [list [expr {$x + $margin}] $y]

    # The unit pitch keeps every MIM layer 1.34 um from the next unit's plate. A generated unit
    # is 3.95 x 2.49 um of plate, with its top contact centred 1.245 um in from the left and
    # lower edges and its bottom-plate strip 3.69 um in.
    set width 3.95
    set height 2.49
    set strip_edge [expr {2 * $pitch_x + 3.93}]
    set axis [expr {$strip_edge + 0.45 + 4 * $lane}]

    set plan {
        {dummy dummy dummy}
        {dummy Cin Cin}
        {dummy Cin Csn}
        {dummy Cip Csp}
        {dummy Cip Cip}
        {dummy dummy dummy}
    }
    set swap {Cip Cin Cin Cip Csp Csn Csn Csp dummy dummy}
    array set count {Cip 0 Cin 0 Csp 0 Csn 0 dummy 0}
    set dummies {}
    foreach row $plan r {5 4 3 2 1 0} {
        foreach group $row c {0 1 2} {
            foreach side {left right} {
                set kind [expr {$side eq "left" ? $group : [dict get $swap $group]}]
                set name X$kind[incr count($kind)]
                set ux [expr {$c * $pitch_x}]
                if {$side eq "right"} {
                    set ux [expr {2 * $axis - $ux - $width}]
                }
                unit $name $ux [expr {$r * $pitch_y}] [expr {$side eq "right"}]
                if {$kind eq "dummy" && $side eq "left"} {
                    lappend dummies $c $r
                }
            }
        }
    }

    # top-plate centre, bottom-plate strip and the gap above each row
    foreach c {0 1 2} {
        set top_x($c) [expr {$c * $pitch_x + 1.245}]
        set strip_x($c) [expr {$c * $pitch_x + 3.69}]
    }
    foreach r {0 1 2 3 4 5} {
        set top_y($r) [expr {$r * $pitch_y + 1.245}]
        set gap_y($r) [expr {$r * $pitch_y + 3.06}]
    }
    set gap_a 4.71
    set gap_b [expr {$pitch_x + 4.71}]
    foreach k {0 1 2 3} {
        set lane_x($k) [expr {$axis - (4 - $k) * $lane}]
    }

    foreach side {left right} {
        # dummies: top plate on its own strip, plates joined into one ring
        foreach {c r} $dummies {
            wire $side $top_x($c) $top_y($r) $strip_x($c) $top_y($r)
        }
        foreach r {0 1 2 3 4} {
            fill $side 0 [expr {$r * $pitch_y + $height}] $width [expr {($r + 1) * $pitch_y}]
        }
        foreach r {0 5} {
            foreach c {0 1} {
                fill $side [expr {$c * $pitch_x + $width}] [expr {$r * $pitch_y}] \
                    [expr {($c + 1) * $pitch_x}] [expr {$r * $pitch_y + $height}]
            }
        }
        wire $side $strip_x(1) $top_y(0) $strip_x(1) 0
        drop $side vss $strip_x(1)

        # Ci+ (Ci- on the right): plates joined in metal3, top plates in metal4
        fill $side $pitch_x [expr {$pitch_y + $height}] [expr {$pitch_x + $width}] [expr {2 * $pitch_y}]
        fill $side [expr {$pitch_x + $width}] $pitch_y [expr {2 * $pitch_x}] [expr {$pitch_y + $height}]
        wire $side $top_x(1) $top_y(1) $top_x(1) $top_y(2)
        wire $side $top_x(1) $gap_y(1) $top_x(2) $gap_y(1)
        wire $side $top_x(2) $gap_y(1) $top_x(2) $top_y(1)
        wire $side $top_x(1) $top_y(1) $top_x(1) $gap_y(0)
        wire $side $top_x(1) $gap_y(0) $gap_a $gap_y(0)
        wire $side $gap_a $gap_y(0) $gap_a 0
        wire $side $strip_x(1) $top_y(1) $strip_x(1) $gap_y(0)
        wire $side $strip_x(1) $gap_y(0) $gap_b $gap_y(0)
        wire $side $gap_b $gap_y(0) $gap_b 0

        # Ci- (Ci+ on the right), out along the array's outer side
        fill $side $pitch_x [expr {3 * $pitch_y + $height}] [expr {$pitch_x + $width}] [expr {4 * $pitch_y}]
        fill $side [expr {$pitch_x + $width}] [expr {4 * $pitch_y}] [expr {2 * $pitch_x}] \
            [expr {4 * $pitch_y + $height}]
        wire $side $top_x(1) $top_y(3) $top_x(1) $gap_y(4)
        wire $side $top_x(1) $gap_y(4) $top_x(2) $gap_y(4)
        wire $side $top_x(2) $gap_y(4) $top_x(2) $top_y(4)
        wire $side $top_x(1) $gap_y(3) -1.15 $gap_y(3)
        wire $side -1.15 $gap_y(3) -1.15 0
        wire $side $strip_x(1) $top_y(3) $strip_x(1) $gap_y(2)
        wire $side $strip_x(1) $gap_y(2) -0.5 $gap_y(2)
        wire $side -0.5 $gap_y(2) -0.5 0

        # Cs pair in the middle lanes
        wire $side $strip_x(2) $top_y(2) $lane_x(0) $top_y(2)
        wire $side $lane_x(0) $top_y(2) $lane_x(0) 0
        wire $side $top_x(2) $top_y(2) $top_x(2) $gap_y(2)
        wire $side $top_x(2) $gap_y(2) $lane_x(1) $gap_y(2)
        wire $side $lane_x(1) $gap_y(2) $lane_x(1) 0
        wire $side $strip_x(2) $top_y(3) $lane_x(2) $top_y(3)
        wire $side $lane_x(2) $top_y(3) $lane_x(2) 0
        wire $side $top_x(2) $top_y(3) $top_x(2) $gap_y(3)
        wire $side $top_x(2) $gap_y(3) $lane_x(3) $gap_y(3)
        wire $side $lane_x(3) $gap_y(3) $lane_x(3) 0
    }

    # exits, left to right on each half, nets of the left half
    foreach side {left right} {
        set names [expr {$side eq "left" ? {sum_p out_n sum_n out_p top_pos bottom_pos top_neg bottom_neg}
            : {sum_n out_p sum_p out_n top_neg bottom_neg top_pos bottom_pos}}]
        lassign $names sum_a out_a sum_b out_b top_a bottom_a top_b bottom_b
        drop $side $sum_b -1.15
        drop $side $out_b -0.5
        drop $side $sum_a $gap_a
        drop $side $out_a $gap_b
        drop $side $bottom_a $lane_x(0)
        drop $side $top_a $lane_x(1)
        drop $side $bottom_b $lane_x(2)
        drop $side $top_b $lane_x(3)
    }

    # middle shield, tied to the ring across the top row
    set ring_y [expr {5 * $pitch_y}]
    fill left $strip_edge $ring_y [expr {2 * $axis - $strip_edge}] [expr {$ring_y + $height}]
    wire left $axis 0 $axis $top_y(5)
    lassign $origin ox oy
    core::via3 [expr {$ox + $axis}] [expr {$oy + $top_y(5)}]
}

proc draw_integrator {} {
    core::begin integrator

    integrator::capacitors {*}[core::region {*}[integrator::extent]]

    # top-plate switches, then the bottom-plate gates, each pair mirrored
    core::mos XTPc nfet_01v8 0.42 0.15
    core::mos XTPs nfet_01v8 0.42 0.15
    core::mos XTNs nfet_01v8 0.42 0.15
    core::mos XTNc nfet_01v8 0.42 0.15
    core::mos XSPn nfet_01v8 0.42 0.15
    core::mos XDPn nfet_01v8 0.42 0.15
    core::mos XDNn nfet_01v8 0.42 0.15
    core::mos XSNn nfet_01v8 0.42 0.15
    core::mos XSPp pfet_01v8 0.42 0.15
    core::mos XDPp pfet_01v8 0.42 0.15
    core::mos XDNp pfet_01v8 0.42 0.15
    core::mos XSNp pfet_01v8 0.42 0.15

    # phase generator
    foreach {index length} {1 0.5 2 0.15 3 1 4 1 5 0.5 6 0.15 7 1 8 1} {
        core::mos XI${index}p pfet_01v8 0.84 $length
    }
    foreach {index length} {1 0.5 2 0.15 3 1 4 1 5 0.5 6 0.15 7 1 8 1} {
        core::mos XI${index}n nfet_01v8 0.42 $length
    }

    # Each summing node runs beside its own top plate, which it meets in phi2, and beside the
    # output its Ci returns to, so no track couples one side to the other.
    core::net out_n {*}[integrator::pins out_n]
    core::net sum_p {*}[integrator::pins sum_p] XTNs.s
    core::net top_neg {*}[integrator::pins top_neg] XTNs.d XTNc.d
    core::net vss {*}[integrator::pins vss] \
        XI1n.s XI2n.s XI3n.s XI4n.s XI5n.s XI6n.s XI7n.s XI8n.s \
        XI1n.b XI2n.b XI3n.b XI4n.b XI5n.b XI6n.b XI7n.b XI8n.b \
        XTPc.b XTPs.b XTNs.b XTNc.b XSPn.b XDPn.b XDNn.b XSNn.b
    core::net top_pos {*}[integrator::pins top_pos] XTPc.d XTPs.s
    core::net sum_n {*}[integrator::pins sum_n] XTPs.d
    core::net out_p {*}[integrator::pins out_p]

    # phi1_b's lower track only starts at the phase generator, so out_p has no neighbour below
    # it under the array
    core::net phi1_b XI1n.d XI1p.d XI2n.g XI2p.g
    core::net vdd XI1p.s XI2p.s XI3p.s XI4p.s XI5p.s XI6p.s XI7p.s XI8p.s \
        XI1p.b XI2p.b XI3p.b XI4p.b XI5p.b XI6p.b XI7p.b XI8p.b XSPp.b XDPp.b XDNp.b XSNp.b
    core::net vcmi XTPc.s XTNc.s
    core::net bottom_pos {*}[integrator::pins bottom_pos] XSPn.d XDPn.s XSPp.d XDPp.s
    core::net bottom_neg {*}[integrator::pins bottom_neg] XDNn.d XSNn.s XDNp.d XSNp.s
    core::net vpos XSPn.s XSPp.s
    core::net vneg XSNn.d XSNp.d
    core::net bp_p XDPn.d XDPp.d
    core::net bp_n XDNn.s XDNp.s

    # phases
    core::net phi1 XI1n.g XI1p.g
    core::net phi2 XI5n.g XI5p.g
    core::net phi2_b XI5n.d XI5p.d XI6n.g XI6p.g
    core::net phi1_top XI2n.d XI2p.d XI3n.g XI3p.g XTPc.g XTNc.g
    core::net phi2_top XI6n.d XI6p.d XI7n.g XI7p.g XTPs.g XTNs.g
    core::net phi1_late_b XI3n.d XI3p.d XI4n.g XI4p.g XSPp.g XSNp.g
    core::net phi2_late_b XI7n.d XI7p.d XI8n.g XI8p.g XDPp.g XDNp.g
    core::net phi1_late XI4n.d XI4p.d XSPn.g XSNn.g
    core::net phi2_late XI8n.d XI8p.d XDPn.g XDNn.g

    core::finish integrator
    foreach net {vneg vpos vcmi bp_p bp_n sum_p sum_n out_p out_n phi1 phi2 vdd vss} {
        core::pin $net
    }
}
