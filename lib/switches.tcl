# Switch drawing

# Draw a block of vias from one metal to the next, the cut inset from the narrower side
proc ::rechold::via_block {metal x y half} {
    variable metals
    set level [lsearch $metals $metal]
    set cut [lindex {mcon via1 via2 via3 via4} $level]
    set inset [expr {$half - 14}]
    set lower [magic_layer $metal]
    set upper [magic_layer [lindex $metals [expr {$level + 1}]]]
    paint_rect $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint_rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint_rect $cut [expr {$x - $inset}] [expr {$y - $inset}] [expr {$x + $inset}] [expr {$y + $inset}]
}

# Draw one half in a cell of its own and place it with its lower left corner at x
proc ::rechold::transmission_gate::place_half {top half name x} {
    variable ::rechold::magdir
    load $name -silent
    cellname filepath $name $magdir
    ::rechold::draw_plan $half
    set drawn $::rechold::drawn
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    load $top
    box values $x 0 $x 0
    getcell $name
    identify $name
    select clear

    # Shift what the half drew into the top cell's frame
    set dx [expr {$x - $bx1}]
    set dy [expr {-$by1}]
    set moved [dict create @width [expr {$bx2 - $bx1}]]
    dict for {key value} $drawn {
        if {$key eq "@outline"} {
            dict set moved @outline [::rechold::shift $value $dx $dy]
            continue
        }
        foreach track $value {
            lassign $track x1 x2 y h
            dict lappend moved $key [list [expr {$x1 + $dx}] [expr {$x2 + $dx}] [expr {$y + $dy}] $h]
        }
    }
    return $moved
}

# Run a half's track out through its ring to a point, on metal2
proc ::rechold::transmission_gate::extend {drawn net x} {
    lassign [lindex [dict get $drawn $net] 0] x1 x2 y h
    ::rechold::paint_rect metal2 [expr {min($x, $x1)}] [expr {$y - $h}] [expr {max($x, $x2)}] [expr {$y + $h}]
    return [list $x $y $h]
}

proc ::rechold::transmission_gate::draw {plan} {
    set params [dict get $plan params]
    set cell [dict get $plan cell]
    set ring [::rechold::units_of [dict get $params ring_width]]
    set halves [dict get $plan halves]

    # Place the nfet half, then the pfet half to its right
    set n [place_half $cell [lindex $halves 0] ${cell}_n 0]
    set parts [list $n]
    if {[llength $halves] > 1} {
        set gap 800
        lappend parts [place_half $cell [lindex $halves 1] ${cell}_p [expr {[dict get $n @width] + $gap}]]
    }

    # Bring A and B out to the left of each half, B farther out
    set bottom 1e9
    foreach part $parts {
        set bottom [expr {min($bottom, [lindex [dict get $part @outline] 1])}]
    }
    set labels {}
    set ends {}
    foreach part $parts {
        set left [lindex [dict get $part @outline] 0]
        foreach net {A B} offset {200 520} {
            dict lappend ends $net [extend $part $net [expr {$left - $offset}]]
        }
    }

    if {[llength $parts] == 1} {
        # Label the nfet form's terminals where they leave the ring
        foreach net {A B} {
            lassign [lindex [dict get $ends $net] 0] x y h
            dict set labels $net [list metal2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
        }
    } else {
        # Drop each end on metal3 to a metal4 channel under both halves
        foreach net {A B} depth {200 520} {
            set channel [expr {$bottom - $depth}]
            set xs {}
            foreach end [dict get $ends $net] {
                lassign $end x y h
                ::rechold::via_block met2 $x $y $h
                ::rechold::paint_rect metal3 [expr {$x - $h}] [expr {$channel - $h}] [expr {$x + $h}] $y
                ::rechold::via_block met3 $x $channel $h
                lappend xs $x
            }
            lassign $xs x1 x2
            ::rechold::paint_rect metal4 [expr {$x1 - $h}] [expr {$channel - $h}] [expr {$x2 + $h}] [expr {$channel + $h}]
            set middle [expr {($x1 + $x2) / 2}]
            dict set labels $net [list metal4 [expr {$middle - $h}] [expr {$channel - $h}] \
                [expr {$middle + $h}] [expr {$channel + $h}]]
        }
    }

    # Bring the gates out, the nfet's to the left and the pfet's to the right
    foreach part $parts net {CLK CLKB} side {left right} {
        if {$part eq ""} {
            continue
        }
        lassign [dict get $part @outline] ox1 oy1 ox2 oy2
        set x [expr {$side eq "left" ? $ox1 - 840 : $ox2 + 200}]
        lassign [extend $part $net $x] x y h
        dict set labels $net [list metal2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
    }

    # Label each bulk on the left side of its ring
    foreach part $parts net {VSS VDD} {
        if {$part eq ""} {
            continue
        }
        lassign [dict get $part @outline] ox1 oy1 ox2 oy2
        set y [expr {($oy1 + $oy2) / 2}]
        dict set labels $net [list metal1 $ox1 $y [expr {$ox1 + $ring}] [expr {$y + $ring}]]
    }

    set index 0
    foreach port [dict get $plan ports] {
        incr index
        lassign [dict get $labels $port] layer x1 y1 x2 y2
        ::rechold::port_label $port $layer $index $x1 $y1 $x2 $y2
    }
    select top cell
    return [box values]
}
