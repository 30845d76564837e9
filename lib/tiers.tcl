# Tier drawing

namespace eval ::rechold::assembly {
    # Tiers stand on both sides of two channels of metal1 buses. Risers run on metal2 beside each
    # part, and a net with buses in both channels joins them through a metal3 column.
    variable tier_gap 300
    variable column_pitch 160
    variable column_half 40
    variable stack_reach 340
    variable spine_pitch 1200
    variable track_straps 6
    variable spine_half 200
}

# Move a placed part and what it drew
proc ::rechold::assembly::shift_part {part dx dy} {
    if {$dx == 0 && $dy == 0} {
        return $part
    }
    set name [dict get $part @name]
    select cell $name
    lassign [box values] bx1 by1
    delete
    box values [expr {$bx1 + $dx}] [expr {$by1 + $dy}] [expr {$bx1 + $dx}] [expr {$by1 + $dy}]
    getcell $name
    identify $name
    select clear
    set moved {}
    dict for {key value} $part {
        switch -glob $key {
            @outline {
                dict set moved $key [::rechold::shift $value $dx $dy]
            }
            @left {
                dict set moved $key [expr {$value + $dx}]
            }
            @origin {
                dict set moved $key [list [expr {[lindex $value 0] + $dx}] [expr {[lindex $value 1] + $dy}]]
            }
            @* {
                dict set moved $key $value
            }
            default {
                dict set moved $key [lmap track $value {
                    lassign $track tx1 tx2 ty h
                    list [expr {$tx1 + $dx}] [expr {$tx2 + $dx}] [expr {$ty + $dy}] $h
                }]
            }
        }
    }
    return $moved
}

# Place parts left to right, each after room for the risers of its nets that run on a bus
proc ::rechold::assembly::place_row {plan halves y} {
    variable ::rechold::bootstrap_switch::riser_pitch
    variable ::rechold::bootstrap_switch::riser_clear
    set cell [dict get $plan cell]
    set x 0
    set parts {}
    foreach half $halves {
        set nets [::rechold::assembly::group_nets $half]
        set bused [llength [lmap net $nets {expr {[user_count $plan $net] < 2 ? [continue] : $net}}]]
        set x [expr {$x + max(600, $riser_clear + $bused * $riser_pitch)}]
        set name ${cell}_[dict get $half cell]
        set part [::rechold::place_part $cell $name $x $y [list ::rechold::draw_plan $half]]
        dict set part @nets $nets
        dict set part @name $name

        # Keep where the part's own origin lands, to find its vias later
        load $name
        select top cell
        lassign [box values] bx1 by1
        load $cell
        dict set part @origin [list [expr {$x - $bx1}] [expr {$y - $by1}]]
        lappend parts $part
        set x [expr {$x + [dict get $part @width]}]
    }
    return $parts
}

# Give each well the bus of its net in a channel
proc ::rechold::assembly::add_wells {parts buses} {
    foreach part $parts {
        foreach net [dict get $part @nets] {
            if {[string match *@well $net] && [dict exists $buses [base $net]]} {
                dict set buses $net [dict get $buses [base $net]]
            }
        }
    }
    return $buses
}

# Return the tier of each net's users, arrays counted in the bottom tier
proc ::rechold::assembly::net_tiers {plan} {
    set users {}
    set index 0
    foreach tier [dict get $plan tiers] {
        foreach name $tier {
            set half [lindex [dict get $plan halves] [lsearch -exact [lmap h [dict get $plan halves] {dict get $h cell}] $name]]
            foreach net [::rechold::assembly::group_nets $half] {
                dict lappend users [base $net] $index
            }
        }
        incr index
    }
    foreach array [dict get $plan arrays] {
        foreach net [dict values [dict get $array nets]] {
            dict lappend users $net 0
        }
    }
    return $users
}

proc ::rechold::assembly::bus_half {plan net} {
    set widths [dict get $plan params bus_widths]
    if {[dict exists $widths $net]} {
        return [expr {[::rechold::units_of [dict get $widths $net]] / 2}]
    }
    return 26
}

# Stack a channel's buses upward from a height, in the order given
proc ::rechold::assembly::stack_buses {plan nets y} {
    variable ::rechold::bootstrap_switch::bus_gap
    set buses {}
    set previous 0
    set stacked [dict get $plan params outputs]
    foreach array [dict get $plan arrays] {
        lappend stacked {*}[dict values [dict get $array nets]]
    }
    foreach net $nets {
        set half [expr {max([bus_half $plan $net], 50)}]
        # Space a bus that a via stack lands on for the metal3 that the stack's neighbours take
        set gap [expr {$net in $stacked ? $bus_gap + 80 : $bus_gap}]
        set y [expr {$y + $previous + $gap + $half}]
        dict set buses $net $y
        set previous $half
    }
    return [list $buses [expr {$y + $previous + 100}]]
}

# Tell whether a metal2 or metal3 pad at a point would meet a riser or a reserved column
proc ::rechold::assembly::blocked {x y risers columns} {
    variable stack_reach
    variable column_pitch
    foreach r $risers {
        lassign $r rx ry1 ry2
        if {$rx > $x - 200 && $rx < $x + $stack_reach + 100 && $y + 120 > $ry1 && $y - 120 < $ry2} {
            return 1
        }
    }
    foreach c $columns {
        if {abs($c - $x) < $stack_reach + $column_pitch} {
            return 1
        }
    }
    return 0
}

# Draw a via stack from a metal1 bus up to a metal, starting at a point and stepping right
proc ::rechold::assembly::bus_stack {x y top} {
    ::rechold::via_stack met1 $top $x $y
}

proc ::rechold::assembly::draw {plan} {
    variable tier_gap
    variable column_half
    variable stack_reach
    set cell [dict get $plan cell]
    set names [lmap h [dict get $plan halves] {dict get $h cell}]
    set halves [dict get $plan halves]

    # Make a MIM unit first, because the kit's generator sets the grid scale
    if {[llength [dict get $plan arrays]]} {
        set array [lindex [dict get $plan arrays] 0]
        ::rechold::mim_unit [dict get $array plan kit] 4 4
    }

    # Draw every tier's parts in a row, each after room for its risers
    set tiers {}
    foreach tier [dict get $plan tiers] {
        set group [lmap name $tier {lindex $halves [lsearch -exact $names $name]}]
        lappend tiers [place_row $plan $group 0]
    }

    # Choose each net's channels, the bottom one for the bottom tier and the upper one for the others
    set users [net_tiers $plan]
    set lower {}
    set upper {}
    foreach net [dict keys $users] {
        set where [dict get $users $net]
        if {[user_count $plan $net] < 2} {
            continue
        }
        if {0 in $where} {
            lappend lower $net
        }
        if {1 in $where || 2 in $where} {
            lappend upper $net
        }
    }
    # Order the upper channel's buses from the middle tier's nets up to the top tier's
    set upper [lsort -command [list apply {{users a b} {
        set ka [expr {(1 in [dict get $users $a]) - (2 in [dict get $users $a])}]
        set kb [expr {(1 in [dict get $users $b]) - (2 in [dict get $users $b])}]
        return [expr {$kb - $ka}]
    }} $users] $upper]

    # Hang the bottom tier from its top edge, then stack channel, middle tier, channel and top tier
    set heights [lmap part [lindex $tiers 0] {dict get $part @height}]
    set top0 [tcl::mathfunc::max {*}$heights]
    lset tiers 0 [lmap part [lindex $tiers 0] {shift_part $part 0 [expr {$top0 - [dict get $part @height]}]}]
    lassign [stack_buses $plan $lower $top0] buses0 channel0_top
    set y1 [expr {$channel0_top + $tier_gap}]
    lset tiers 1 [lmap part [lindex $tiers 1] {shift_part $part 0 $y1}]
    set top1 [tcl::mathfunc::max {*}[lmap part [lindex $tiers 1] {lindex [dict get $part @outline] 3}]]
    lassign [stack_buses $plan $upper $top1] buses1 channel1_top
    set buses0 [add_wells [lindex $tiers 0] $buses0]
    set buses1 [add_wells [concat [lindex $tiers 1] [lindex $tiers 2]] $buses1]
    set y2 [expr {$channel1_top + $tier_gap}]
    lset tiers 2 [lmap part [lindex $tiers 2] {shift_part $part 0 $y2}]

    # Line the centre parts up over the bottom tier's centre part
    set centre [dict get $plan params centre]
    if {[llength $centre] == 3} {
        set middles {}
        foreach tier $tiers name $centre {
            set index [lsearch -exact [lmap part $tier {dict get $part @name}] ${cell}_$name]
            if {$index < 0} {
                error "$cell: centre part $name is not in its tier"
            }
            lassign [dict get [lindex $tier $index] @outline] x1 y1 x2 y2
            lappend middles [expr {($x1 + $x2) / 2}]
        }
        foreach index {1 2} {
            set dx [expr {[lindex $middles 0] - [lindex $middles $index]}]
            lset tiers $index [lmap part [lindex $tiers $index] {shift_part $part $dx 0}]
        }
    }

    # Slide the top tier until none of its risers meets one from the middle tier
    set below {}
    foreach part [lindex $tiers 1] {
        lappend below {*}[::rechold::bootstrap_switch::plan_risers $part up $buses1]
    }
    set above {}
    foreach part [lindex $tiers 2] {
        lappend above {*}[::rechold::bootstrap_switch::plan_risers $part down $buses1]
    }
    set slide ""
    for {set step 0} {$step <= 600 && $slide eq ""} {incr step} {
        set dx [expr {($step % 2 ? 1 : -1) * ($step + 1) / 2 * 20}]
        if {![::rechold::bootstrap_switch::risers_meet $below $above $buses1 $dx]} {
            set slide $dx
        }
    }
    if {$slide eq ""} {
        error "$cell: no place of the top tier keeps its risers clear of the middle tier's"
    }
    lset tiers 2 [lmap part [lindex $tiers 2] {shift_part $part $slide 0}]

    # Draw the risers, recording where each net meets its bus
    set risers0 {}
    set reach0 {}
    foreach part [lindex $tiers 0] {
        lappend risers0 {*}[::rechold::bootstrap_switch::run_risers $part up $buses0 reach0]
    }
    set risers1 {}
    set reach1 {}
    foreach part [lindex $tiers 1] {
        lappend risers1 {*}[::rechold::bootstrap_switch::run_risers $part up $buses1 reach1]
    }
    foreach part [lindex $tiers 2] {
        lappend risers1 {*}[::rechold::bootstrap_switch::run_risers $part down $buses1 reach1]
    }
    set parts [concat {*}$tiers]
    set left [tcl::mathfunc::min {*}[lmap part $parts {lindex [dict get $part @outline] 0}]]
    set right [tcl::mathfunc::max {*}[lmap part $parts {lindex [dict get $part @outline] 2}]]
    set left [tcl::mathfunc::min $left {*}[lmap r [concat $risers0 $risers1] {expr {[lindex $r 0] - 100}}]]

    # Lay each capacitor array over the bottom tier, its spines rising onto the bottom channel's buses
    set stacks {}
    set keep_out {}
    set channel0_low [expr {[tcl::mathfunc::min {*}[dict values $buses0]] - 100}]
    foreach array [dict get $plan arrays] {
        lassign [place_array $cell $array $buses0 $risers0 $stacks $left $right $channel0_low] placed box
        lappend keep_out $box
        dict for {net xs} $placed {
            dict lappend reach0 $net {*}$xs
            lappend stacks {*}$xs
        }
    }

    # Join the tracks of each strapped net straight through metal3, since its current runs from one part to the other
    set straps [track_straps $parts [dict get $plan params strapped]]
    set columns [concat $stacks [lmap strap $straps {lindex $strap 0}]]
    set joins {}

    # Join each net's two buses through a metal3 column near its users
    foreach net $lower {
        if {![dict exists $buses1 $net]} {
            continue
        }
        set ya [dict get $buses0 $net]
        set yb [dict get $buses1 $net]
        set xs [concat [dict get $reach0 $net] [dict get $reach1 $net]]
        set home [expr {round(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 40.0) * 20}]
        set x ""
        for {set step 0} {$step <= 4000} {incr step} {
            set try [expr {$home + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 20}]
            if {$try < $left + 400 || $try > $right - 400} {
                continue
            }
            if {![blocked $try $ya $risers0 $columns] && ![blocked $try $yb $risers1 $columns]} {
                set x $try
                break
            }
        }
        if {$x eq ""} {
            error "$cell: no column joins the two buses of $net clear of the risers"
        }
        lappend columns $x
        lappend joins $x
        set half [expr {max($column_half, [bus_half $plan $net])}]
        bus_stack $x $ya met3
        bus_stack $x $yb met3
        set cx [expr {$x + 140}]
        ::rechold::paint_rect metal3 [expr {$cx - $half}] $ya [expr {$cx + $half}] $yb
        dict lappend reach0 $net $x
        dict lappend reach1 $net $x
    }

    # Take each output from its upper bus to the right edge on metal3
    set edge [expr {$right + 600}]
    set labels {}
    foreach net [dict get $plan params outputs] {
        if {![dict exists $buses1 $net]} {
            error "$cell: output $net has no bus in the upper channel"
        }
        set y [dict get $buses1 $net]
        bus_stack $edge $y met3
        set half [expr {max(50, [bus_half $plan $net])}]
        ::rechold::paint_rect metal3 [expr {$edge + 90}] [expr {$y - $half}] [expr {$edge + 400}] [expr {$y + $half}]
        dict lappend reach1 $net $edge
        dict set labels $net [list metal3 [expr {$edge + 200}] [expr {$y - $half}] [expr {$edge + 400}] [expr {$y + $half}]]
    }

    # Paint the buses
    foreach buses [list $buses0 $buses1] reach [list $reach0 $reach1] {
        dict for {net xs} $reach {
            if {[string match *@well $net]} {
                dict lappend reach [base $net] {*}$xs
            }
        }
        dict for {net y} $buses {
            if {[string match *@well $net]} {
                continue
            }
            if {![dict exists $reach $net] || [llength [dict get $reach $net]] < 2} {
                error "$cell: net $net reaches its bus from fewer than two places"
            }
            set xs [dict get $reach $net]
            set half [bus_half $plan $net]
            ::rechold::paint_rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 60}] [expr {$y - $half}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 60}] [expr {$y + $half}]
            if {![dict exists $labels $net]} {
                set x [expr {[tcl::mathfunc::min {*}$xs] - 60}]
                dict set labels $net [list metal1 $x [expr {$y - $half}] [expr {$x + 2 * $half}] [expr {$y + $half}]]
            }
        }
    }

    # Tie the supplies together over the parts, and feed them from metal5
    set parts_box [list $left [tcl::mathfunc::min {*}[lmap part $parts {lindex [dict get $part @outline] 1}]] \
        $right [tcl::mathfunc::max {*}[lmap part $parts {lindex [dict get $part @outline] 3}]]]
    foreach {net box} [supply_grid $parts [concat $stacks $joins] $straps $keep_out $parts_box] {
        dict set labels $net [list metal5 {*}$box]
    }

    # Label each port on its output pad, its bus or its first track
    set index 0
    foreach port [dict get $plan ports] {
        incr index
        if {[dict exists $labels $port]} {
            ::rechold::port_label $port {*}[lrange [dict get $labels $port] 0 0] $index \
                {*}[lrange [dict get $labels $port] 1 end]
            continue
        }
        set track ""
        foreach part $parts {
            if {[dict exists $part $port]} {
                set track [lindex [dict get $part $port] 0]
                break
            }
        }
        if {$track eq ""} {
            error "$cell: port $port has no bus and no track"
        }
        lassign $track x1 x2 ty h
        ::rechold::paint_rect metal2 $x1 [expr {$ty - $h}] [expr {$x1 + 2 * $h}] [expr {$ty + $h}]
        ::rechold::port_label $port metal2 $index $x1 [expr {$ty - $h}] [expr {$x1 + 2 * $h}] [expr {$ty + $h}]
    }
    select top cell
    return [box values]
}

# Place a capacitor array over the bottom tier, below the bottom channel, where its spines rise clear of the risers
proc ::rechold::assembly::place_array {cell array buses risers stacks left right ceiling} {
    variable stack_reach
    set sub [dict get $array plan]
    set name ${cell}_[dict get $sub cell]
    set part [::rechold::place_part $cell $name 0 0 [list ::rechold::cap_array::draw $sub]]
    set nets [dict get $array nets]
    lassign [dict get $part @outline] ax1 ay1 ax2 ay2

    # Keep capm 2 um under the lowest bus, and slide along the tier until every drop is clear
    set dy [expr {$ceiling - 400 - $ay2}]
    set spines [dict get $part @spines]
    set found ""
    for {set dx [expr {$left + 400 - $ax1}]} {$ax2 + $dx <= $right - 400} {incr dx 20} {
        set clear 1
        foreach spine $spines {
            lassign $spine net sx sy h
            set x [expr {$sx + $dx}]
            set y [dict get $buses [dict get $nets $net]]
            if {[blocked [expr {$x - 280}] $y $risers $stacks]} {
                set clear 0
                break
            }
        }
        if {$clear} {
            set found $dx
            break
        }
    }
    if {$found eq ""} {
        error "$cell: no place over the bottom tier lets every spine of [dict get $sub cell] reach its bus clear of the risers"
    }
    select cell $name
    delete
    box values $found $dy $found $dy
    getcell $name
    identify $name
    select clear

    # Run each spine up on metal4 and step down to its bus
    set reach {}
    foreach spine $spines {
        lassign $spine net sx sy h
        set x [expr {$sx + $found}]
        set target [dict get $nets $net]
        set y [dict get $buses $target]
        ::rechold::paint_rect metal4 [expr {$x - $h}] [expr {$sy + $dy}] [expr {$x + $h}] [expr {$y + 50}]
        bus_stack [expr {$x - 280}] $y met4
        dict lappend reach $target [expr {$x - 280}]
    }
    return [list $reach [::rechold::shift [list $ax1 $ay1 $ax2 $ay2] $found $dy]]
}

# Strap every part's wide supply rails on metal4 and join the straps through metal5 spines
# Magic keeps one contact a plane, so no via may sit on another. Each strap steps up from its rail
# through a via2 and a via3 set 140 apart, in two rows off the rail's middle, where the row engine
# puts its via1s, every 3 um and clear of the metal3 columns and of the track straps' spans, and each
# spine drops a via4 onto a strap of its net where no via3 stands.
proc ::rechold::assembly::supply_grid {parts columns straps keep_out box} {
    variable spine_pitch
    variable spine_half
    lassign $box left bottom right top
    set spines {}
    set index 0
    for {set x [expr {$left + 800}]} {$x <= $right - 800} {incr x $spine_pitch} {
        lappend spines $x [expr {$index % 2 ? "VSS" : "VDD"}]
        incr index
    }
    if {$index < 2} {
        error "the parts are too narrow for a metal5 spine of each supply"
    }

    foreach part $parts {
        foreach key [dict keys $part] {
            set net [base $key]
            if {[string match @* $key] || $key ne $net || $net ni {VDD VSS}} {
                continue
            }
            foreach track [dict get $part $key] {
                lassign $track x1 x2 y h
                if {$h < 125} {
                    continue
                }
                set clear 1
                foreach area $keep_out {
                    lassign $area kx1 ky1 kx2 ky2
                    if {$x2 > $kx1 - 600 && $x1 < $kx2 + 600 && $y > $ky1 - 600 && $y < $ky2 + 600} {
                        set clear 0
                    }
                }
                if {!$clear} {
                    continue
                }
                ::rechold::paint_rect metal4 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
                set offset [expr {$h - 55}]
                for {set x [expr {$x1 + 100}]} {$x + 190 <= $x2} {incr x 600} {
                    set near 0
                    foreach c $columns {
                        if {abs($c + 140 - $x - 70) < 450} {
                            set near 1
                        }
                    }
                    foreach strap $straps {
                        lassign $strap c y1 y2
                        if {abs($c + 140 - $x - 70) < 450 && $y + 300 > $y1 && $y - 300 < $y2} {
                            set near 1
                        }
                    }
                    foreach {sx snet} $spines {
                        if {abs($sx - $x - 140) < 260} {
                            set near 1
                        }
                    }
                    if {$near} {
                        continue
                    }
                    foreach dy [list $offset [expr {-$offset}]] {
                        ::rechold::via_stack met2 met4 $x [expr {$y + $dy}]
                    }
                }
                foreach {sx snet} $spines {
                    if {$snet eq $net && $sx - 200 >= $x1 && $sx + 200 <= $x2} {
                        ::rechold::via_up met4 $sx $y
                    }
                }
            }
        }
    }

    # Run the spines from a bar of their net over the parts, VDD's above and VSS's below, and label each bar
    set bars [dict create VDD [expr {$top + 560}] VSS [expr {$bottom - 560}]]
    set labels {}
    set first [lindex $spines 0]
    set last [lindex $spines end-1]
    foreach {x net} $spines {
        set y [dict get $bars $net]
        set y1 [expr {$net eq "VDD" ? $bottom : $y}]
        set y2 [expr {$net eq "VDD" ? $y : $top}]
        ::rechold::paint_rect metal5 [expr {$x - $spine_half}] $y1 [expr {$x + $spine_half}] $y2
    }
    dict for {net y} $bars {
        set xs {}
        foreach {x n} $spines {
            if {$n eq $net} {
                lappend xs $x
            }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $spine_half}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $spine_half}]
        ::rechold::paint_rect metal5 $x1 [expr {$y - 160}] $x2 [expr {$y + 160}]
        dict set labels $net [list $x1 [expr {$y - 160}] [expr {$x1 + 320}] [expr {$y + 160}]]
    }
    return $labels
}

# Join the tracks of each strapped net that stand over one another with metal3 straps
# A strap lands on each track through a via2 midway between two of the track's via1s, because
# Magic keeps one contact a plane, and it is returned with its span for other metal3 to keep clear of.
proc ::rechold::assembly::track_straps {parts nets} {
    variable track_straps
    variable ::rechold::magdir
    set taken {}
    set index 0
    foreach net $nets {
        set tracks {}
        foreach part $parts {
            if {![dict exists $part $net]} {
                continue
            }
            set name [dict get $part @name]
            writeall force $name
            set vias [dict get [::rechold::read_mag [file join $magdir $name.mag]] via1]
            lassign [dict get $part @origin] ox oy
            foreach track [dict get $part $net] {
                lassign $track x1 x2 y h
                set xs {}
                foreach via $vias {
                    lassign $via vx1 vy1 vx2 vy2
                    if {abs(($vy1 + $vy2) / 2 + $oy - $y) <= $h} {
                        lappend xs [expr {($vx1 + $vx2) / 2 + $ox}]
                    }
                }
                lappend tracks [list $x1 $x2 $y $h [lsort -integer -unique $xs]]
            }
        }
        set tracks [lsort -integer -index 2 $tracks]

        # Strap neighbouring tracks where they overlap, each net's straps apart from the others'
        foreach low [lrange $tracks 0 end-1] high [lrange $tracks 1 end] {
            lassign $low lx1 lx2 ly lh lvias
            lassign $high hx1 hx2 hy hh hvias
            set x1 [expr {max($lx1, $hx1) + 400}]
            set x2 [expr {min($lx2, $hx2) - 400}]
            if {$x2 - $x1 < 2000} {
                continue
            }
            set step [expr {($x2 - $x1) / $track_straps}]
            for {set k 0} {$k < $track_straps} {incr k} {
                set want [expr {$x1 + $k * $step + $index * $step / [llength $nets]}]
                set x ""
                for {set try 0} {$try < 400 && $x eq ""} {incr try} {
                    set probe [expr {$want + ($try % 2 ? 1 : -1) * ($try + 1) / 2 * 10}]
                    set clear [expr {$probe > $x1 && $probe < $x2}]
                    foreach via [concat $lvias $hvias] {
                        if {abs($via - $probe) < 90} {
                            set clear 0
                        }
                    }
                    foreach other $taken {
                        if {abs([lindex $other 0] + 140 - $probe) < 300} {
                            set clear 0
                        }
                    }
                    if {$clear} {
                        set x $probe
                    }
                }
                if {$x eq ""} {
                    error "no place between the via1s of $net's tracks for a metal3 strap near $want"
                }
                ::rechold::via_up met2 $x $ly
                ::rechold::via_up met2 $x $hy
                ::rechold::paint_rect metal3 [expr {$x - 50}] [expr {$ly - 50}] [expr {$x + 50}] [expr {$hy + 50}]
                lappend taken [list [expr {$x - 140}] $ly $hy]
            }
        }
        incr index
    }
    return $taken
}
