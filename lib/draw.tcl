# Magic drawing helpers

namespace eval ::rechold {
    # Internal units of 5 nm throughout
    variable grid 200
    variable via_cut 26
    variable via_long 36
    variable track_half 36
    variable track_pitch 120
    variable clearance 90
    variable device_gap 100
    variable jumper_pitch 120
    variable ring_margin 120
    variable device_cache {}
    variable magdir ""

    # The n-well band must reach 1.03 um inside the deep n-well's edge and 0.4 um outside it
    variable isolation {gap 0.6 band 1.6 inside 1.1 tap 0.5 strip 0.84}
}

proc ::rechold::units_of {um} {
    variable grid
    return [expr {int(round($um * $grid))}]
}

proc ::rechold::paint_rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Draw a via1 with its metal pads, centred on a point
proc ::rechold::via1 {x y} {
    variable via_cut
    variable via_long
    paint_rect metal1 [expr {$x - $via_long}] [expr {$y - $via_cut}] \
        [expr {$x + $via_long}] [expr {$y + $via_cut}]
    paint_rect metal2 [expr {$x - $via_cut}] [expr {$y - $via_long}] \
        [expr {$x + $via_cut}] [expr {$y + $via_long}]
    paint_rect via1 [expr {$x - $via_cut}] [expr {$y - $via_cut}] \
        [expr {$x + $via_cut}] [expr {$y + $via_cut}]
}

# Label a port on metal and give it its place in the port order
proc ::rechold::port_label {name layer index x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Read the rectangles of a saved cell, layer by layer
proc ::rechold::read_mag {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rects {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    return $rects
}

proc ::rechold::touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc ::rechold::bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

# Return the bounds of the metal1 region that covers a contact
proc ::rechold::metal_over {contact metal} {
    set region {}
    set frontier [list $contact]
    set left $metal
    while {[llength $frontier]} {
        set next {}
        set keep {}
        foreach tile $left {
            set hit 0
            foreach seed $frontier {
                if {[touches $tile $seed]} {
                    set hit 1
                    break
                }
            }
            if {$hit} {
                lappend region $tile
                lappend next $tile
            } else {
                lappend keep $tile
            }
        }
        set frontier $next
        set left $keep
    }
    return [bounds $region]
}

# Make one kit device cell and record where its terminals are
proc ::rechold::device_cell {device w l nf gate} {
    variable device_cache
    variable magdir
    set key [list $device $w $l $nf $gate]
    if {[dict exists $device_cache $key]} {
        return [dict get $device_cache $key]
    }
    set kit [device_info $device kit]
    set top [expr {$gate eq "top" ? 1 : 0}]
    box values 0 0 0 0
    set scratch scratch[dict size $device_cache]
    magic::gencell sky130::$kit $scratch w $w l $l nf $nf guard 0 \
        topc $top botc [expr {1 - $top}]
    set def [instance list celldef $scratch]
    select cell $scratch
    delete
    select clear
    cellname filepath $def $magdir
    writeall force $def

    set rects [read_mag [file join $magdir $def.mag]]
    set all {}
    dict for {layer list} $rects {
        if {$layer ne "checkpaint"} {
            lappend all {*}$list
        }
    }
    set metal [dict get $rects metal1]
    set diffc [expr {[dict exists $rects ndiffc] ? "ndiffc" : "pdiffc"}]
    set stripes {}
    foreach c [lsort -integer -index 0 [dict get $rects $diffc]] {
        lappend stripes [metal_over $c $metal]
    }
    set pads {}
    foreach c [lsort -integer -index 0 [dict get $rects polycont]] {
        lappend pads [metal_over $c $metal]
    }
    if {[llength $stripes] != $nf + 1 || [llength $pads] != $nf} {
        error "device cell $def: found [llength $stripes] stripes and [llength $pads] gate pads for $nf fingers"
    }
    set info [dict create def $def bbox [bounds $all] stripes $stripes pads $pads]
    dict set device_cache $key $info
    return $info
}

# Place a device cell with its bounding box at a corner
proc ::rechold::place_device {info x y name} {
    box values $x $y $x $y
    getcell [dict get $info def]
    identify $name
    select clear
    lassign [dict get $info bbox] bx1 by1
    return [list [expr {$x - $bx1}] [expr {$y - $by1}]]
}

proc ::rechold::shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}
