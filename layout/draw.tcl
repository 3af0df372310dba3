# Placement and channel wiring shared by the modulator core's cells
#
# A cell is one row of the kit's generated devices, centred on y = 0, each in its own guard ring.
# Gates are wired up to metal3 tracks above the row and source, drain and body down to tracks
# below it, each through a metal2 riser. A net with pins on both sides gets a track on each side,
# joined by a metal2 riser right of the row. Coordinates are in um and Magic's internal grid is
# 5 nm (magscale 1 2).

namespace eval core {
    variable pads
    variable tracks
    variable drops
    variable cursor
    variable below
    variable above
    variable order {}
    variable last_kind ""
    variable sides
    variable current
    variable ports
    variable extent
}

proc core::grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc core::um {value} {
    return [expr {$value / 200.0}]
}

proc core::paint_box {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# via1 and via2 with the metal enclosures that both rule decks want. The metal1 end of a via1
# is long along x on a gate contact and along y elsewhere.
proc core::via1 {x y {along y}} {
    set mx [expr {$along eq "x" ? 0.16 : 0.13}]
    set my [expr {$along eq "x" ? 0.13 : 0.16}]
    paint_box m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_box metal1 [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
    paint_box metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc core::via2 {x y} {
    paint_box m3contact [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_box metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    paint_box metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc core::via3 {x y} {
    paint_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    paint_box metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc core::begin {name} {
    variable pads
    variable tracks
    variable drops
    variable cursor
    variable below
    variable above
    variable last_kind
    variable sides
    variable current
    set current $name
    array unset pads
    array unset sides
    array unset tracks
    array unset drops
    set cursor 0.0
    set below 0.0
    set above 0.0
    set last_kind ""

    # start from an empty cell, never from the last run's file
    file delete -force $name.mag
    load $name
    units internal
    snap internal
    box values 0 0 0 0
}

# Pads of a generated device, in its own coordinates. A transistor's are on metal1: s and d
# are the diffusion contacts left and right of the gate, g the top poly contact and b the guard
# ring's left side. A capacitor's are on metal4: top over the plate, bot the strip at its right.
proc core::device_pads {def kind} {
    set file [open $def.mag]
    set section ""
    set rects {}
    set extent {}
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        if {$section eq "checkpaint"} continue
        set extent [expr {$extent eq "" ? [list $x1 $y1 $x2 $y2] : [list \
            [expr {min([lindex $extent 0], $x1)}] [expr {min([lindex $extent 1], $y1)}] \
            [expr {max([lindex $extent 2], $x2)}] [expr {max([lindex $extent 3], $y2)}]]}]
        if {$kind eq "c" ? $section eq "metal4" : ($section eq "metal1" || $section eq "viali")} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    close $file

    # merge touching rectangles into connected pads
    set groups {}
    foreach rect $rects {
        set merged $rect
        set rest {}
        foreach group $groups {
            lassign $group gx1 gy1 gx2 gy2
            lassign $merged x1 y1 x2 y2
            if {$gx1 <= $x2 && $x1 <= $gx2 && $gy1 <= $y2 && $y1 <= $gy2} {
                set merged [list [expr {min($gx1, $x1)}] [expr {min($gy1, $y1)}] \
                    [expr {max($gx2, $x2)}] [expr {max($gy2, $y2)}]]
            } else {
                lappend rest $group
            }
        }
        set groups [concat $rest [list $merged]]
    }

    set result [dict create extent $extent]
    if {$kind eq "c"} {
        set sorted [lsort -real -index 0 [lmap group $groups {list [lindex $group 0] $group}]]
        dict set result top [lindex $sorted 0 1]
        dict set result bot [lindex $sorted end 1]
        return $result
    }

    # the leftmost is the ring, the highest the gate, then source and drain
    set sorted [lsort -real -index 0 [lmap group $groups {
        lassign $group x1 y1 x2 y2
        list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $group
    }]]
    set ring [lindex $sorted 0]
    dict set result b [lindex $ring 2]
    set inner [lrange $sorted 1 end]
    set gate_group [lindex [lsort -real -index 1 $inner] end]
    dict set result g [lindex $gate_group 2]
    set diffusion [lsearch -all -inline -not -exact $inner $gate_group]
    dict set result s [lindex $diffusion 0 2]
    dict set result d [lindex $diffusion end 2]
    return $result
}

# Generate a transistor and place it next in the row, left to right
proc core::mos {name type w l} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 \
        topc 1 botc 0 viagl 100
    place $name [string index $type 0] {s d g b}
}

# Generate one MIM capacitor and place it next in the row. Its top plate is pin top and its
# bottom plate, brought up to metal4 at its right side, is pin bot.
proc core::mim {name w l} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx 1 ny 1
    place $name c {top bot}
}

# Move a generated instance into the row and record its pins. Wells of one kind abut and
# merge, an n-well keeps 1.3 um from a p-type ring, and a capacitor keeps 1.6 um from anything,
# because the MIM layer must keep 1.34 um from unrelated metal3.
proc core::place {name kind terminals} {
    variable pads
    variable cursor
    variable below
    variable above
    variable last_kind

    if {$kind eq "c" || ($last_kind ne "" && $kind ne $last_kind)} {
        set cursor [expr {$cursor + ($kind eq "c" || $last_kind eq "c" ? 1.6 : 1.3)}]
    }
    set last_kind $kind

    set def [instance list celldef $name]
    save_device $def
    set info [device_pads $def $kind]
    lassign [dict get $info extent] ex1 ey1 ex2 ey2

    # the extent starts at the cursor, centred on y = 0
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set dx [expr {[grid $cursor] - $bx1}]
    set dy [expr {-($by1 + $by2) / 2}]
    move e $dx
    move n $dy
    select clear
    set ox [expr {$dx + $bx1 - $ex1}]
    set oy [expr {$dy + $by1 - $ey1}]

    foreach terminal $terminals {
        lassign [dict get $info $terminal] x1 y1 x2 y2
        set pads($name,$terminal) [list [um [expr {$x1 + $ox}]] [um [expr {$y1 + $oy}]] \
            [um [expr {$x2 + $ox}]] [um [expr {$y2 + $oy}]]]
    }
    set cursor [expr {$cursor + [um [expr {$bx2 - $bx1}]]}]
    set below [expr {min($below, [um [expr {$by1 + $dy}]])}]
    set above [expr {max($above, [um [expr {$by2 + $dy}]])}]
}

proc core::save_device {def} {
    writeall force $def
}

# Record a net's pins, each as instance.terminal, in the order the tracks are to be stacked.
proc core::net {net args} {
    variable drops
    variable order
    lappend order $net
    set drops($net) $args
}

# Draw every net: risers from the pins to their tracks, the tracks, and the joining risers.
proc core::route {} {
    variable pads
    variable drops
    variable order
    variable cursor
    variable below
    variable above
    variable tracks

    set pitch 0.8
    set lower [expr {$below - 1.6}]
    set upper [expr {$above + 1.6}]
    set join_x [expr {$cursor + 0.6}]
    foreach net $order {
        set up {}
        set down {}
        foreach pin $drops($net) {
            lassign [split $pin .] name terminal
            lassign $pads($name,$terminal) x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {($y1 + $y2) / 2.0}]
            switch [side $name $terminal] {
                up_m1 {lappend up [list $x $y x]}
                up_m4 {lappend up [list $x $y m4]}
                down_m4 {lappend down [list $x $y m4]}
                default {lappend down [list $x $y y]}
            }
        }

        set ends {}
        if {[llength $down]} {
            set track_y $lower
            set lower [expr {$lower - $pitch}]
            lappend ends [draw_track $net $track_y $down]
        }
        if {[llength $up]} {
            set track_y $upper
            set upper [expr {$upper + $pitch}]
            lappend ends [draw_track $net $track_y $up]
        }
        if {[llength $ends] == 2} {
            lassign $ends low high
            set low_y [lindex $low 0]
            set high_y [lindex $high 0]
            riser $join_x $low_y $high_y
            extend_track [lindex $low 0] [lindex $low 1] $join_x
            extend_track [lindex $high 0] [lindex $high 1] $join_x
            set join_x [expr {$join_x + $pitch}]
        }
        set tracks($net) [lindex $ends 0]
    }

    # what the cell covers, pins included
    variable current
    variable extent
    set extent($current) [list -0.6 [expr {min($below, $lower + $pitch - 0.2)}] \
        [expr {max($cursor, $join_x)}] [expr {max($above, $upper - $pitch + 0.2)}]]
}

# Which channel a pin is wired to, and from which metal
proc core::side {name terminal} {
    variable sides
    if {[info exists sides($name,$terminal)]} {
        return $sides($name,$terminal)
    }
    switch $terminal {
        g {return up_m1}
        top {return up_m4}
        bot {return down_m4}
        default {return down_m1}
    }
}

# Wire diffusion or ring pins up to the gate channel. Only for long devices, whose contacts sit
# far enough from the gate's via.
proc core::lift {args} {
    variable sides
    foreach pin $args {
        set sides([string map {. ,} $pin]) up_m1
    }
}

# Leave room in the row for a block drawn by the cell itself (a capacitor array), centred on
# y = 0, and return its lower-left corner.
proc core::region {width height} {
    variable cursor
    variable below
    variable above
    variable last_kind

    if {$last_kind ne ""} {
        set cursor [expr {$cursor + 1.6}]
    }
    set last_kind c
    set corner [list $cursor [expr {-$height / 2.0}]]
    set cursor [expr {$cursor + $width}]
    set below [expr {min($below, -$height / 2.0)}]
    set above [expr {max($above, $height / 2.0)}]
    return $corner
}

# A metal4 pad of such a block, wired up or down to its net's track
proc core::pad {name terminal x1 y1 x2 y2 direction} {
    variable pads
    variable sides
    set pads($name,$terminal) [list $x1 $y1 $x2 $y2]
    set sides($name,$terminal) ${direction}_m4
}

proc core::riser {x y1 y2} {
    paint_box metal2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
    via2 $x $y1
    via2 $x $y2
}

proc core::draw_track {net track_y pins} {
    set xs {}
    foreach pin $pins {
        lassign $pin x pin_y along
        if {$along eq "m4"} {
            paint_box metal4 [expr {$x - 0.15}] [expr {min($pin_y, $track_y)}] \
                [expr {$x + 0.15}] [expr {max($pin_y, $track_y)}]
            via3 $x $track_y
        } else {
            via1 $x $pin_y $along
            riser_m2 $x $pin_y $track_y
            via2 $x $track_y
        }
        lappend xs $x
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    paint_box metal3 $left [expr {$track_y - 0.2}] $right [expr {$track_y + 0.2}]
    return [list $track_y $left $right]
}

proc core::riser_m2 {x y1 y2} {
    paint_box metal2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

proc core::extend_track {track_y left x} {
    paint_box metal3 $left [expr {$track_y - 0.2}] [expr {$x + 0.2}] [expr {$track_y + 0.2}]
}

# A port: the net's first track is carried to the cell's left edge and labelled there, so the
# parent can reach every port from a channel on the left
proc core::pin {net} {
    variable tracks
    variable ports
    variable current
    lassign $tracks($net) track_y left right
    set ports($current,$net) $track_y
    paint_box metal3 -0.6 [expr {$track_y - 0.2}] $left [expr {$track_y + 0.2}]
    box values [grid -0.6] [grid [expr {$track_y - 0.2}]] [grid -0.2] [grid [expr {$track_y + 0.2}]]
    label $net c metal3
    port make
}

proc core::finish {name} {
    variable order
    route
    set order {}
}

# Place a drawn cell in the parent with the bottom of its extent at y, and return its top
proc core::leaf {cell instance y} {
    variable extent
    variable offsets
    lassign $extent($cell) ex1 ey1 ex2 ey2
    set shift [expr {$y - $ey1}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 [grid $shift]
    identify $instance
    set offsets($instance) [list $cell $shift]
    return [expr {$ey2 + $shift}]
}

# One metal2 line a net in a channel left of the placed cells, taking each listed port
# (instance.port) off the end of its metal3 track; the first line is nearest the cells.
proc core::column {x net args} {
    variable ports
    variable offsets
    variable tracks
    set ys {}
    foreach pin $args {
        lassign [split $pin .] instance port
        lassign $offsets($instance) cell y
        set track_y [expr {$ports($cell,$port) + $y}]
        paint_box metal3 $x [expr {$track_y - 0.2}] -0.6 [expr {$track_y + 0.2}]
        via2 $x $track_y
        lappend ys $track_y
    }
    set bottom [tcl::mathfunc::min {*}$ys]
    set top [tcl::mathfunc::max {*}$ys]
    paint_box metal2 [expr {$x - 0.15}] [expr {$bottom - 0.4}] [expr {$x + 0.15}] $top
    set tracks($net) [list $bottom $x]
}

# A port of the parent on the bottom end of its channel line
proc core::column_pin {net} {
    variable tracks
    lassign $tracks($net) bottom x
    box values [grid [expr {$x - 0.15}]] [grid [expr {$bottom - 0.4}]] [grid [expr {$x + 0.15}]] [grid [expr {$bottom - 0.1}]]
    label $net c metal2
    port make
}
