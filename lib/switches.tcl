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

# Draw a part into a cell of its own, place it with its lower left corner at a point, and return what it drew
proc ::rechold::place_part {top name x y command} {
    variable magdir
    load $name -silent
    cellname filepath $name $magdir
    {*}$command
    set drawn $::rechold::drawn
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    load $top
    box values $x $y $x $y
    getcell $name
    identify $name
    select clear

    # Shift what the part drew into the top cell's frame
    set dx [expr {$x - $bx1}]
    set dy [expr {$y - $by1}]
    set moved [dict create @width [expr {$bx2 - $bx1}] @height [expr {$by2 - $by1}] @left $x]
    dict for {key value} $drawn {
        switch $key {
            @outline {
                dict set moved $key [::rechold::shift $value $dx $dy]
            }
            @rows {
                dict set moved $key [lmap span $value {lmap y $span {expr {$y + $dy}}}]
            }
            @spines {
                foreach spine $value {
                    lassign $spine net sx sy h
                    dict lappend moved @spines [list $net [expr {$sx + $dx}] [expr {$sy + $dy}] $h]
                }
            }
            default {
                foreach track $value {
                    lassign $track x1 x2 ty h
                    dict lappend moved $key [list [expr {$x1 + $dx}] [expr {$x2 + $dx}] [expr {$ty + $dy}] $h]
                }
            }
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
    set n [::rechold::place_part $cell ${cell}_n 0 0 [list ::rechold::draw_plan [lindex $halves 0]]]
    set parts [list $n]
    if {[llength $halves] > 1} {
        set gap 800
        lappend parts [::rechold::place_part $cell ${cell}_p [expr {[dict get $n @width] + $gap}] 0 \
            [list ::rechold::draw_plan [lindex $halves 1]]]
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

namespace eval ::rechold::bootstrap_switch {
    # Risers run on metal2 beside each group and buses on metal1 in one channel, so that the MIM
    # units (metal3 and metal4) can lie over everything.
    variable riser_pitch 110
    variable riser_clear 160
    variable riser_half 36
    variable bus_gap 40
    variable bus_widths {VDD 60 VSS 60 IN 60}
    variable well_to_deep 936
}

proc ::rechold::bootstrap_switch::draw {plan} {
    variable riser_pitch
    variable riser_clear
    variable bus_gap
    variable bus_widths
    variable well_to_deep
    set cell [dict get $plan cell]

    # Make a MIM unit first, because the kit's generator sets the grid scale
    set array [lindex [dict get $plan arrays] 0]
    set sub [dict get [dict set array plan labels 0] plan]
    ::rechold::mim_unit [dict get $array plan kit] 4 4

    # Place the isolated groups in a row, each after room for its risers
    set islands {}
    set others {}
    foreach half [dict get $plan halves] {
        if {[dict get $half island]} {
            lappend islands $half
        } else {
            lappend others $half
        }
    }
    set lower [place_row $plan $islands 0]
    lassign [::rechold::draw_islands [lmap part $lower {dict get $part @outline}]] band taps deep

    # Order the buses, the ports first, each net once
    set names [dict get $plan ports]
    foreach part $lower {
        lappend names {*}[dict get $part @nets]
    }
    foreach half $others {
        lappend names {*}[group_nets $half]
    }
    lappend names {*}[dict values [dict get $array nets]]
    # A bus that a capacitor spine drops onto needs room for the drop's 0.5 um pads
    set dropped [dict values [dict get $array nets]]
    set buses {}
    set y [expr {[lindex $band 3] + 100}]
    set previous 0
    foreach net $names {
        if {[dict exists $buses $net] || [user_count $plan $net] < 2} {
            continue
        }
        set half [expr {max([bus_half $net], $net in $dropped ? 50 : 26)}]
        set y [expr {$y + $previous + $bus_gap + $half}]
        dict set buses $net $y
        set previous $half
    }
    set channel_top [expr {$y + $previous + 100}]

    # Place the other groups above the channel, their n-wells clear of the deep n-well
    set upper [place_row $plan $others [expr {max($channel_top, [lindex $deep 3] + $well_to_deep)}]]

    # Plan the risers, then slide the upper groups until none of theirs meets one from below
    set below {}
    foreach part $lower {
        lappend below {*}[plan_risers $part up $buses]
    }
    set rx [expr {[lindex [dict get [lindex $lower end] @outline] 2] - 200}]
    set ty [expr {[lindex $taps 3] - 50}]
    lappend below [list VDD $rx $ty 36 $rx]
    set above {}
    foreach part $upper {
        lappend above {*}[plan_risers $part down $buses]
    }
    set slide ""
    for {set step 0} {$step <= 400 && $slide eq ""} {incr step} {
        set dx [expr {($step % 2 ? 1 : -1) * ($step + 1) / 2 * 20}]
        if {![risers_meet $below $above $buses $dx]} {
            set slide $dx
        }
    }
    if {$slide eq ""} {
        error "$cell: no place of the upper groups keeps their risers clear of the lower ones"
    }
    set upper [lmap part $upper {move_part $part $slide}]

    # Draw the risers and tap the band's top side for VDD
    set risers {}
    set reach {}
    foreach part $lower {
        lappend risers {*}[run_risers $part up $buses reach]
    }
    foreach part $upper {
        lappend risers {*}[run_risers $part down $buses reach]
    }
    ::rechold::via1 $rx $ty
    lappend risers [riser $rx $ty [dict get $buses VDD] 36]
    dict lappend reach VDD $rx

    # Lay the capacitor array over the groups, its spines dropping onto the buses in free columns
    set top [tcl::mathfunc::max {*}[lmap part $upper {lindex [dict get $part @outline] 3}]]
    set arrays [place_array $cell $array $sub $buses $risers [lindex $band 1] $top]
    dict for {net xs} $arrays {
        dict lappend reach $net {*}$xs
    }

    # Paint the buses
    dict for {net y} $buses {
        if {![dict exists $reach $net] || [llength [dict get $reach $net]] < 2} {
            error "$cell: net $net reaches its bus from fewer than two places"
        }
        set xs [dict get $reach $net]
        set half [bus_half $net]
        ::rechold::paint_rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 60}] [expr {$y - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 60}] [expr {$y + $half}]
    }

    # Label each port on its widest track, or on its bus
    set index 0
    foreach port [dict get $plan ports] {
        incr index
        set rail [widest_track [concat $lower $upper] $port]
        if {[llength $rail]} {
            lassign $rail x1 x2 ty h
            ::rechold::paint_rect metal2 $x1 [expr {$ty - $h}] [expr {$x1 + 2 * $h}] [expr {$ty + $h}]
            ::rechold::port_label $port metal2 $index $x1 [expr {$ty - $h}] [expr {$x1 + 2 * $h}] [expr {$ty + $h}]
        } else {
            set y [dict get $buses $port]
            set half [bus_half $port]
            set x [expr {[tcl::mathfunc::min {*}[dict get $reach $port]] - 60}]
            ::rechold::port_label $port metal1 $index $x [expr {$y - $half}] [expr {$x + 2 * $half}] [expr {$y + $half}]
        }
    }
    select top cell
    return [box values]
}

# Place groups left to right at a height, each after room for its risers, and return the parts
proc ::rechold::bootstrap_switch::place_row {plan halves y} {
    set cell [dict get $plan cell]
    set x 0
    set parts {}
    foreach half $halves {
        set nets [group_nets $half]
        set name ${cell}_[dict get $half cell]
        set x [expr {$x + [riser_room $plan $nets]}]
        set part [::rechold::place_part $cell $name $x $y [list ::rechold::draw_plan $half]]
        dict set part @nets $nets
        dict set part @name $name
        lappend parts $part
        set x [expr {$x + [dict get $part @width]}]
    }
    return $parts
}

# Return the room left of a group for the risers of its nets that run on a bus
proc ::rechold::bootstrap_switch::riser_room {plan nets} {
    variable riser_pitch
    variable riser_clear
    set bused [llength [lmap net $nets {expr {[user_count $plan $net] < 2 ? [continue] : $net}}]]
    return [expr {max(600, $riser_clear + $bused * $riser_pitch)}]
}

proc ::rechold::bootstrap_switch::bus_half {net} {
    variable bus_widths
    return [expr {[dict exists $bus_widths $net] ? [dict get $bus_widths $net] : 26}]
}

# Count the groups and capacitor plates that a net touches
proc ::rechold::bootstrap_switch::user_count {plan net} {
    set count 0
    foreach half [dict get $plan halves] {
        if {$net in [group_nets $half]} {
            incr count
        }
    }
    foreach array [dict get $plan arrays] {
        incr count [llength [lsearch -all [dict values [dict get $array nets]] $net]]
    }
    if {$net eq "VDD"} {
        incr count
    }
    return $count
}

# Return a part's widest track of a net, where it is wider than a plain track
proc ::rechold::bootstrap_switch::widest_track {parts net} {
    set best {}
    foreach part $parts {
        if {![dict exists $part $net]} {
            continue
        }
        foreach track [dict get $part $net] {
            if {[lindex $track 3] > 36 && ($best eq "" || [lindex $track 3] > [lindex $best 3])} {
                set best $track
            }
        }
    }
    return $best
}

# Draw a metal2 riser from a track's height to a bus, with a via down to the bus
proc ::rechold::bootstrap_switch::riser {x y bus h} {
    variable riser_half
    ::rechold::paint_rect metal2 [expr {$x - $riser_half}] [expr {min($y - $h, $bus)}] \
        [expr {$x + $riser_half}] [expr {max($y + $h, $bus)}]
    ::rechold::via1 $x $bus
    return [list $x [expr {min($y - $h, $bus - 36)}] [expr {max($y + $h, $bus + 36)}]]
}

# Return a part's exits as {net x y h stub_end}, ordered so that risers of tracks nearer the
# channel stand nearer the part and no track's stub crosses another net's riser
proc ::rechold::bootstrap_switch::plan_risers {part direction buses} {
    variable riser_pitch
    variable riser_clear
    set left [lindex [dict get $part @outline] 0]
    set exits {}
    foreach net [dict get $part @nets] {
        if {![dict exists $buses $net]} {
            continue
        }
        set tracks [lsort -real -index 2 [dict get $part $net]]
        lappend exits [expr {$direction eq "up" ? [lindex $tracks end] : [lindex $tracks 0]}] $net
    }
    set order [lsort -real -index {0 2} -stride 2 [expr {$direction eq "up" ? "-decreasing" : "-increasing"}] $exits]
    set plan {}
    set k 0
    foreach {track net} $order {
        lassign $track x1 x2 y h
        lappend plan [list $net [expr {$left - $riser_clear - $k * $riser_pitch}] $y $h [expr {$x1 + 2 * $h}]]
        incr k
    }
    return $plan
}

# Tell whether any upper riser, slid along x, would touch a lower one of another net
proc ::rechold::bootstrap_switch::risers_meet {below above buses dx} {
    variable riser_pitch
    foreach b $below {
        lassign $b net_b xb yb hb
        set top_b [expr {[dict get $buses $net_b] + 80}]
        foreach a $above {
            lassign $a net_a xa ya ha
            if {abs($xa + $dx - $xb) < $riser_pitch && [dict get $buses $net_a] - 80 < $top_b} {
                return 1
            }
        }
    }
    return 0
}

# Move a placed part and what it drew along x
proc ::rechold::bootstrap_switch::move_part {part dx} {
    if {$dx == 0} {
        return $part
    }
    set name [dict get $part @name]
    lassign [dict get $part @outline] x1 y1 x2 y2
    select cell $name
    lassign [box values] bx1 by1
    delete
    box values [expr {$bx1 + $dx}] $by1 [expr {$bx1 + $dx}] $by1
    getcell $name
    identify $name
    select clear
    set moved {}
    dict for {key value} $part {
        switch -glob $key {
            @outline {
                dict set moved $key [::rechold::shift $value $dx 0]
            }
            @left {
                dict set moved $key [expr {$value + $dx}]
            }
            @* {
                dict set moved $key $value
            }
            default {
                dict set moved $key [lmap track $value {
                    lassign $track tx1 tx2 ty h
                    list [expr {$tx1 + $dx}] [expr {$tx2 + $dx}] $ty $h
                }]
            }
        }
    }
    return $moved
}

# Draw a part's stubs and risers, recording where each net meets its bus
proc ::rechold::bootstrap_switch::run_risers {part direction buses reach_name} {
    upvar 1 $reach_name reach
    set risers {}
    foreach exit [plan_risers $part $direction $buses] {
        lassign $exit net x y h stub_end
        ::rechold::paint_rect metal2 [expr {$x - 36}] [expr {$y - $h}] $stub_end [expr {$y + $h}]
        lappend risers [riser $x $y [dict get $buses $net] $h]
        dict lappend reach $net $x
    }
    return $risers
}

# Place the capacitor array over the cell where each spine can drop onto its bus clear of every riser
proc ::rechold::bootstrap_switch::place_array {cell array sub buses risers bottom top} {
    set name ${cell}_[dict get $array plan cell]
    set part [::rechold::place_part $cell $name 0 0 [list ::rechold::cap_array::draw $sub]]
    set nets [dict get $array nets]

    # Put the channel beside a row of units, where no track crosses a spine
    lassign [dict get $part @outline] ax1 ay1 ax2 ay2
    set ys [dict values $buses]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    # Of the rows that fit, take the one that leaves the array least beyond the groups
    set shift ""
    set spill ""
    foreach span [dict get $part @rows] {
        lassign $span r1 r2
        if {$r2 - $r1 < $high - $low + 200} {
            continue
        }
        set dy [expr {$low - 100 - $r1}]
        set over [expr {max(0, $ay2 + $dy - $top) + max(0, $bottom - $ay1 - $dy)}]
        if {$spill eq "" || $over < $spill} {
            set shift $dy
            set spill $over
        }
    }
    if {$shift eq ""} {
        error "$cell: no row of capacitor units is as tall as the bus channel"
    }

    # Slide the array along the channel until every drop stands clear of the risers
    set spines [dict get $part @spines]
    set cell_left [tcl::mathfunc::min {*}[lmap r $risers {lindex $r 0}]]
    set cell_right [tcl::mathfunc::max {*}[lmap r $risers {lindex $r 0}]]
    set found ""
    for {set dx [expr {$cell_left - 400 - $ax1}]} {$dx <= $cell_right + 400 - $ax1} {incr dx 20} {
        set clear 1
        foreach spine $spines {
            lassign $spine net sx sy h
            set x [expr {$sx + $dx}]
            set y [dict get $buses [dict get $nets $net]]
            foreach r $risers {
                lassign $r rx ry1 ry2
                if {abs($rx - $x) < 120 && $y + 80 > $ry1 && $y - 80 < $ry2} {
                    set clear 0
                    break
                }
            }
            if {!$clear} {
                break
            }
        }
        if {$clear} {
            set found $dx
            break
        }
    }
    if {$found eq ""} {
        error "$cell: no place along the channel lets every spine of the capacitor array drop clear of the risers"
    }
    select cell $name
    delete
    box values $found $shift $found $shift
    getcell $name
    identify $name
    select clear

    # Drop each spine through metal3 and metal2 onto its bus
    set reach {}
    foreach spine $spines {
        lassign $spine net sx sy h
        set x [expr {$sx + $found}]
        set target [dict get $nets $net]
        set y [dict get $buses $target]
        ::rechold::paint_rect metal4 [expr {$x - $h}] [expr {min($y, $sy + $shift)}] [expr {$x + $h}] [expr {max($y, $sy + $shift)}]
        foreach metal {met3 met2 met1} {
            ::rechold::via_up $metal $x $y
        }
        dict lappend reach $target $x
    }
    return $reach
}

# Return the list of nets that leave a group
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
    return $nets
}
