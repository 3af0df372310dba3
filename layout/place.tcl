# Drawing helpers for the hand-placed cells
# Coordinates are in um. Magic's internal grid is 5 nm (magscale 1 2).

namespace eval place {}

proc place::grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc place::rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# A wire of one width through a list of points, each leg horizontal or vertical. The ends
# are extended by half the width, so that legs join square.
proc place::wire {layer width args} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "place::wire: leg $x1 $y1 to $x2 $y2 is not horizontal or vertical"
        }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# One cut centred at x y with its landing on each side. Sizes are the smallest that both
# sign-off decks accept.
proc place::cut {name x y} {
    switch $name {
        mcon {
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
        }
        via1 {
            rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
        via2 {
            rect m3contact [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
            rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
        }
        via3 {
            rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
            rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        }
        default {
            error "place::cut: no cut named $name"
        }
    }
}

# A stack of cuts at one point, from one layer to another (li m1 m2 m3 m4)
proc place::via {from to x y} {
    set layers {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    set low [lsearch $layers $from]
    set high [lsearch $layers $to]
    if {$low < 0 || $high < 0} {
        error "place::via: layers are li m1 m2 m3 m4, not $from $to"
    }
    if {$low > $high} {
        lassign [list $low $high] high low
    }
    for {set k $low} {$k < $high} {incr k} {
        cut [lindex $cuts $k] $x $y
    }

    # landings inside the stack meet their layer's least area; the ends are the wires' own
    set pads {li {locali 0.085 0.17} m1 {metal1 0.145 0.145} m2 {metal2 0.185 0.185}
        m3 {metal3 0.19 0.325} m4 {metal4 0.19 0.325}}
    for {set k [expr {$low + 1}]} {$k < $high} {incr k} {
        lassign [dict get $pads [lindex $layers $k]] layer half_x half_y
        rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
}

# A generated device with the lower-left corner of its bounding box at x y. The options
# override the generator's defaults (w, l, nf, guard and so on). orient is one of
# N (as drawn), FN (mirrored left to right), S (turned 180 degrees) and FS (mirrored top to
# bottom). Returns the placed bounding box.
proc place::device {name type x y {orient N} args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    switch $orient {
        N {}
        FN {sideways}
        S {upsidedown; sideways}
        FS {upsidedown}
        default {error "place::device: orientation $orient"}
    }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {[grid $x] - $x1}]
    move n [expr {[grid $y] - $y1}]
    select cell $name
    set placed [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    return $placed
}

# A strip of substrate (p) or well (n) tap along x, centred on y, with its li1 and a contact
# every 0.9 um
proc place::tap {kind x1 x2 y {half 0.155}} {
    set diffusion [dict get {p psubdiff n nsubdiff} $kind]
    rect $diffusion $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect [string cat $diffusion cont] [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.9}]} {
        cut mcon $x $y
    }
}

# A drawn cell placed with the lower-left corner of its bounding box at x y
proc place::instance {cell name x y} {
    box values 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    lassign [box values] x1 y1
    move e [expr {[grid $x] - $x1}]
    move n [expr {[grid $y] - $y1}]
    select clear
}

# A port of the cell: a labelled rectangle on metal
proc place::port {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    magic::label $net c $layer
    magic::port make
}

# A label on an inner net, so that a bench can probe it by name
proc place::label {net layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::label $net c $layer
}

# Start a cell from nothing, never from the last run's file
proc place::begin {name} {
    file delete -force $name.mag
    load $name
    units internal
    snap internal
    box values 0 0 0 0
}
