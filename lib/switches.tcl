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

# Draw a plan into a cell of its own and place it with its lower left corner at x, returning what it drew
proc ::rechold::bootstrap_switch::place {top name x script} {
    variable ::rechold::magdir
    load $name -silent
    cellname filepath $name $magdir
    uplevel 1 $script
    set drawn $::rechold::drawn
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    load $top
    box values $x 0 $x 0
    getcell $name
    identify $name
    select clear

    # Shift what the cell drew into the top cell's frame
    set dx [expr {$x - $bx1}]
    set dy [expr {-$by1}]
    set moved [dict create @width [expr {$bx2 - $bx1}] @left $x]
    dict for {key value} $drawn {
        switch $key {
            @outline {
                dict set moved $key [::rechold::shift $value $dx $dy]
            }
            @band {
                if {[llength $value]} {
                    dict set moved $key [::rechold::shift $value $dx $dy]
                } else {
                    dict set moved $key {}
                }
            }
            @spines {
                foreach spine $value {
                    lassign $spine net sx sy h
                    dict lappend moved @spines [list $net [expr {$sx + $dx}] [expr {$sy + $dy}] $h]
                }
            }
            default {
                foreach track $value {
                    lassign $track x1 x2 y h
                    dict lappend moved $key [list [expr {$x1 + $dx}] [expr {$x2 + $dx}] [expr {$y + $dy}] $h]
                }
            }
        }
    }
    return $moved
}

proc ::rechold::bootstrap_switch::draw {plan} {
    set cell [dict get $plan cell]
    set pitch 320
    set half 80
    set group_gap 1500

    # Make a MIM unit first, because the kit's generator sets the grid scale
    ::rechold::mim_unit [dict get [lindex [dict get $plan arrays] 0] plan kit] 4 4
    set arrays {}
    foreach array [dict get $plan arrays] {
        set sub [dict set array plan labels 0]
        set name ${cell}_[dict get $array plan cell]
        dict set array name $name
        dict set array sub [dict get $sub plan]
        lappend arrays $array
    }

    # Place the groups left to right, each after room for its risers
    set x 0
    set placed {}
    foreach half_plan [dict get $plan halves] {
        set nets [group_nets $half_plan]
        set x [expr {$x + max($group_gap, 400 + [llength $nets] * $pitch)}]
        set part [place $cell ${cell}_[dict get $half_plan cell] $x {::rechold::draw_plan $half_plan}]
        dict set part @nets $nets
        lappend placed $part
        set x [expr {$x + [dict get $part @width]}]
    }
    foreach array $arrays {
        set x [expr {$x + $group_gap}]
        set sub [dict get $array sub]
        set part [place $cell [dict get $array name] $x {::rechold::cap_array::draw $sub}]
        dict set part @map [dict get $array nets]
        lappend placed $part
        set x [expr {$x + [dict get $part @width]}]
    }

    # Give every net a metal4 bus under all the parts, the ports first
    set names [dict get $plan ports]
    foreach part $placed {
        if {[dict exists $part @nets]} {
            lappend names {*}[dict get $part @nets]
        } else {
            lappend names {*}[dict values [dict get $part @map]]
        }
    }
    set buses {}
    foreach net $names {
        if {$net ne "@band" && ![dict exists $buses $net]} {
            dict set buses $net [expr {-1200 - [dict size $buses] * $pitch}]
        }
    }
    set reach {}

    # Bring each group's nets out left through its rings and drop them to their buses
    foreach part $placed {
        if {![dict exists $part @nets]} {
            continue
        }
        set left [lindex [dict get $part @outline] 0]
        set k 0
        foreach net [dict get $part @nets] {
            set rx [expr {$left - 160 - $k * $pitch}]
            set h 36
            incr k
            if {$net eq "@band"} {
                # Tap the isolation band's ring on its bottom side, below every track, for VDD
                lassign [dict get $part @band] tx1 ty1 tx2 ty2
                set y [expr {$ty1 + 50}]
                ::rechold::via1 [expr {$tx1 + 150}] $y
                ::rechold::paint_rect metal2 $rx [expr {$y - 36}] [expr {$tx1 + 150}] [expr {$y + 36}]
                set net VDD
            } else {
                lassign [lindex [dict get $part $net] 0] x1 x2 y h
                ::rechold::paint_rect metal2 $rx [expr {$y - $h}] $x2 [expr {$y + $h}]
            }
            drop $rx $y [dict get $buses $net] met2 $h
            dict lappend reach $net $rx
        }
    }

    # Run each array's spines down past the array and onto their buses
    foreach part $placed {
        if {![dict exists $part @map]} {
            continue
        }
        set bottom [lindex [dict get $part @outline] 1]
        set done {}
        foreach spine [dict get $part @spines] {
            lassign $spine net sx sy h
            set target [dict get [dict get $part @map] $net]
            if {$net in $done} {
                continue
            }
            lappend done $net
            set end [expr {$bottom - 200}]
            ::rechold::paint_rect metal4 [expr {$sx - $h}] $end [expr {$sx + $h}] $sy
            drop $sx $end [dict get $buses $target] met4
            dict lappend reach $target $sx
        }
    }

    # Paint the buses and label the ports at their left ends
    dict for {net y} $buses {
        if {![dict exists $reach $net]} {
            error "$cell: net $net reaches no bus"
        }
        set xs [dict get $reach $net]
        set width [expr {$net in {IN OUT} ? $half : 40}]
        ::rechold::paint_rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 60}] [expr {$y - $width}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 60}] [expr {$y + $width}]
    }
    set index 0
    foreach port [dict get $plan ports] {
        incr index
        set y [dict get $buses $port]
        set x [expr {[tcl::mathfunc::min {*}[dict get $reach $port]] - $half}]
        ::rechold::port_label $port metal4 $index $x [expr {$y - 40}] [expr {$x + 2 * $half}] [expr {$y + 40}]
    }
    select top cell
    return [box values]
}

# Return a group's nets that leave it, with its isolation band's supply last
proc ::rechold::bootstrap_switch::group_nets {half} {
    set nets [list [dict get $half bulk]]
    foreach row [dict get $half rows] {
        foreach slot [dict get $row slots] {
            foreach end {gate source drain} {
                set net [dict get $slot $end]
                if {$net ni $nets} {
                    lappend nets $net
                }
            }
        }
    }
    if {[dict get $half guard type] eq "isolated"} {
        lappend nets @band
    }
    return $nets
}

# Drop from a point on metal2 or metal4 along metal3 to a metal4 bus, as wide as the track it leaves
proc ::rechold::bootstrap_switch::drop {x y bus from {h 36}} {
    if {$from eq "met2" && $h < 50} {
        ::rechold::paint_rect metal2 [expr {$x - 60}] [expr {$y - 36}] [expr {$x + 60}] [expr {$y + 36}]
        ::rechold::paint_rect metal3 [expr {$x - 60}] [expr {$y - 36}] [expr {$x + 60}] [expr {$y + 36}]
        ::rechold::paint_rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    } elseif {$from eq "met2"} {
        ::rechold::via_block met2 $x $y $h
    } else {
        ::rechold::via_block met3 $x $y 50
    }
    set width [expr {max(40, $h)}]
    ::rechold::paint_rect metal3 [expr {$x - $width}] $bus [expr {$x + $width}] $y
    ::rechold::via_block met3 $x $bus [expr {max(50, $h)}]
}
