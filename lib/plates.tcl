# Plate and route drawing

namespace eval ::rechold {
    # Metal stack from local interconnect up, with each level's via to the next
    variable metals {li1 met1 met2 met3 met4 met5}
    variable magic_layers {li1 locali met1 metal1 met2 metal2 met3 metal3 met4 metal4 met5 metal5}
    variable via_cuts {mcon 17 via1 26 via2 28 via3 32 via4 118}
    variable via_pads {40 50 50 50 50 50 50 50 130 160}
}

proc ::rechold::magic_layer {metal} {
    variable magic_layers
    return [dict get $magic_layers $metal]
}

# Draw a via from one metal to the next, centred on a point, with pads on both
proc ::rechold::via_up {metal x y} {
    variable metals
    variable via_cuts
    variable via_pads
    set level [lsearch $metals $metal]
    if {$level < 0 || $level >= [llength $metals] - 1} {
        error "no via up from $metal"
    }
    set cut [lindex [dict keys $via_cuts] $level]
    set half [dict get $via_cuts $cut]
    set low [lindex $via_pads [expr {2 * $level}]]
    set high [lindex $via_pads [expr {2 * $level + 1}]]
    set lower [magic_layer $metal]
    set upper [magic_layer [lindex $metals [expr {$level + 1}]]]
    paint_rect $lower [expr {$x - $low}] [expr {$y - $low}] [expr {$x + $low}] [expr {$y + $low}]
    paint_rect $upper [expr {$x - $high}] [expr {$y - $high}] [expr {$x + $high}] [expr {$y + $high}]
    paint_rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a staircase of vias between two metals, stepping along x
proc ::rechold::via_stack {from to x y} {
    variable metals
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    if {$low < 0 || $high < 0 || $low >= $high} {
        error "no via stack from $from to $to"
    }
    set step 140
    for {set level $low} {$level < $high} {incr level} {
        set metal [lindex $metals $level]
        via_up $metal $x $y
        if {$level + 1 < $high} {
            set layer [magic_layer [lindex $metals [expr {$level + 1}]]]
            paint_rect $layer [expr {$x - 50}] [expr {$y - 50}] [expr {$x + $step + 50}] [expr {$y + 50}]
        }
        incr x $step
    }
}

# Make the kit's MIM unit cell and find its plates
proc ::rechold::mim_unit {kit w l} {
    variable magdir
    box values 0 0 0 0
    magic::gencell sky130::$kit unit w $w l $l
    set def [instance list celldef unit]
    select cell unit
    delete
    select clear
    cellname filepath $def $magdir
    writeall force $def
    set rects [read_mag [file join $magdir $def.mag]]
    foreach layer {mimcap mimcapcontact metal3 via3 metal4} {
        if {![dict exists $rects $layer]} {
            error "MIM unit $def has no $layer"
        }
    }
    set contact [metal_over [lindex [dict get $rects via3] 0] [dict get $rects metal4]]
    set capm [bounds [concat [dict get $rects mimcap] [dict get $rects mimcapcontact]]]
    set plate [bounds [concat [dict get $rects metal3] [dict get $rects via3]]]
    return [dict create def $def capm $capm plate $plate \
        top [bounds [dict get $rects mimcapcontact]] contact $contact]
}

proc ::rechold::cap_array::draw {plan} {
    variable contact_reach
    variable plate_surround
    variable capm_to_metal3
    set params [dict get $plan params]
    set unit [::rechold::mim_unit [dict get $plan kit] [dict get $params w] [dict get $params l]]
    lassign [dict get $unit capm] cx1 cy1 cx2 cy2
    lassign [dict get $unit plate] px1 py1 px2 py2
    lassign [dict get $unit contact] kx1 ky1 kx2 ky2
    lassign [dict get $unit top] tx1 ty1 tx2 ty2

    # Check the unit against the reach that the spacing rule assumes
    set reach [::rechold::units_of $contact_reach]
    set surround [::rechold::units_of $plate_surround]
    if {$px2 - $cx2 != $reach || $cx1 - $px1 != $surround || $cy1 - $py1 != $surround} {
        error "the kit's MIM unit is drawn with other margins than cap_array expects"
    }

    # Order each channel's tracks upward, top plates of the row below first
    set groups [dict keys [dict get $params groups]]
    set shielded [expr {[dict get $params shield] ne "none"}]
    set tracks [expr {$shielded ? "SHIELD" : ""}]
    foreach group $groups {
        lappend tracks TOP$group
        if {$shielded} {
            lappend tracks SHIELD
        }
    }
    foreach group [lreverse $groups] {
        lappend tracks BOT$group
    }
    set rise [lsearch $tracks SHIELD]
    set fall [lindex [lsearch -all $tracks SHIELD] end]

    # Give alternate groups the left and right sides, top plates innermost
    set sides {left {} right {}}
    set index 0
    foreach group $groups {
        set side [expr {$index % 2 ? "right" : "left"}]
        dict lappend sides $side TOP$group
        incr index
    }
    if {$shielded} {
        dict lappend sides left SHIELD
        dict lappend sides right SHIELD
    }
    set index 0
    foreach group $groups {
        set side [expr {$index % 2 ? "right" : "left"}]
        dict lappend sides $side BOT$group
        incr index
    }

    # Set the unit pitches and the channel of tracks under each row
    set track [::rechold::units_of [dict get $params track_width]]
    set half [expr {$track / 2}]
    set clear [expr {[::rechold::units_of $capm_to_metal3] - $surround}]
    set top_space $track
    set offsets [list [expr {$clear + $half}]]
    for {set i 1} {$i < [llength $tracks]} {incr i} {
        set space $track
        if {[string match TOP* [lindex $tracks $i]] || [string match TOP* [lindex $tracks $i-1]]} {
            set space $top_space
        }
        lappend offsets [expr {[lindex $offsets end] + $track + $space}]
    }
    set channel [expr {[lindex $offsets end] + $half + $clear}]
    set gap [expr {[::rechold::units_of [dict get $params spacing]] - $reach - $surround}]
    set pitch_x [expr {$px2 - $px1 + $gap}]
    set pitch_y [expr {$py2 - $py1 + $channel}]
    set rows [dict get $params rows]
    set columns [dict get $params columns]
    set right [expr {$columns * $pitch_x - $gap}]
    set top [expr {$rows * $pitch_y + $channel}]

    # Place the spines outward from the array on both sides, farther out where a caller may drop
    # them through metal3 beside the units, which capm.11 keeps 1.34 um from capm
    set spines {}
    set reach_out [expr {$shielded ? 200 : 300}]
    set x [expr {-$reach_out - $half}]
    foreach net [dict get $sides left] {
        dict set spines left,$net $x
        incr x [expr {-2 * $track}]
    }
    set outer_left [expr {$x + 2 * $track - $half}]
    set x [expr {$right + $reach_out + $half}]
    foreach net [dict get $sides right] {
        dict set spines right,$net $x
        incr x [expr {2 * $track}]
    }
    set outer_right [expr {$x - 2 * $track + $half}]

    # Place the units and drop a stub from each plate to its track
    set used {}
    set count 0
    foreach item [dict get $plan units] {
        set r [dict get $item row]
        set c [dict get $item column]
        set dx [expr {$c * $pitch_x - $px1}]
        set dy [expr {$r * $pitch_y + $channel - $py1}]
        box values [expr {$px1 + $dx}] [expr {$py1 + $dy}] [expr {$px1 + $dx}] [expr {$py1 + $dy}]
        getcell [dict get $unit def]
        identify C[incr count]
        select clear

        # Take top plates up to the channel above and bottom plates down to the one below
        set top_net [dict get $item top]
        set bottom_net [dict get $item bottom]
        set top_index [expr {[dict get $item dummy] ? $rise : [lsearch $tracks $top_net]}]
        set bottom_index [expr {[dict get $item dummy] ? $fall : [lsearch $tracks $bottom_net]}]
        set stubs [list $top_net [expr {$r + 1}] $top_index [expr {($cx1 + $cx2) / 2 + $dx}] [expr {$ty2 + $dy - $half}] \
            $bottom_net $r $bottom_index [expr {($kx1 + $kx2) / 2 + $dx}] [expr {$ky1 + $dy + $half}]]
        foreach {net k index x ystart} $stubs {
            set y [track_y $k $index $pitch_y $offsets]
            ::rechold::paint_rect metal4 [expr {$x - $half}] [expr {min($y - $half, $ystart)}] \
                [expr {$x + $half}] [expr {max($y + $half, $ystart)}]
            ::rechold::paint_rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
            if {$net ne "SHIELD"} {
                dict lappend used [list $k $net] $x
            }
        }
    }

    # Run each plate track from its stubs to its spine
    set lowest {}
    dict for {key xs} $used {
        lassign $key r net
        if {$net eq "SHIELD"} {
            continue
        }
        set y [track_y $r [lsearch $tracks $net] $pitch_y $offsets]
        set side [expr {[lsearch [dict get $sides left] $net] >= 0 ? "left" : "right"}]
        set spine [dict get $spines $side,$net]
        set x1 [expr {min($spine, [tcl::mathfunc::min {*}$xs]) - $half}]
        set x2 [expr {max($spine, [tcl::mathfunc::max {*}$xs]) + $half}]
        ::rechold::paint_rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        ::rechold::paint_rect via3 [expr {$spine - 32}] [expr {$y - 32}] [expr {$spine + 32}] [expr {$y + 32}]
        if {![dict exists $lowest $net] || $y < [dict get $lowest $net]} {
            dict set lowest $net $y
        }
    }

    # Run every shield track across the whole array, spine to spine
    set bottom [expr {$shielded ? -500 : 0}]
    if {$shielded} {
        set shield_left [dict get $spines left,SHIELD]
        set shield_right [dict get $spines right,SHIELD]
    }
    for {set k 0} {$shielded && $k <= $rows} {incr k} {
        set index 0
        foreach net $tracks {
            if {$net eq "SHIELD"} {
                set y [track_y $k $index $pitch_y $offsets]
                ::rechold::paint_rect metal3 [expr {$shield_left - $half}] [expr {$y - $half}] \
                    [expr {$shield_right + $half}] [expr {$y + $half}]
                foreach spine [list $shield_left $shield_right] {
                    ::rechold::paint_rect via3 [expr {$spine - 32}] [expr {$y - 32}] \
                        [expr {$spine + 32}] [expr {$y + 32}]
                }
            }
            incr index
        }
    }

    # Draw the spines up to the array's top edge
    dict for {key x} $spines {
        lassign [split $key ,] side net
        set y1 [expr {$net eq "SHIELD" ? -400 : [dict get $lowest $net] - $half}]
        ::rechold::paint_rect metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $top
    }

    # Label the ports at the top of their spines, unless a caller labels its own
    set index 0
    set labelled [expr {[dict exists $plan labels] ? [dict get $plan labels] : 1}]
    foreach net [expr {$labelled ? [dict get $plan ports] : {}}] {
        incr index
        set side [expr {$net eq "SHIELD" || [lsearch [dict get $sides left] $net] < 0 ? "right" : "left"}]
        set x [dict get $spines $side,$net]
        ::rechold::port_label $net metal4 $index [expr {$x - $half}] [expr {$top - $track}] \
            [expr {$x + $half}] $top
    }

    # Lay the shield plate under the whole array and tie it to both shield spines
    set shield [dict get $params shield]
    if {$shielded} {
        set steps [expr {3 - [lsearch $::rechold::metals $shield]}]
        ::rechold::paint_rect [::rechold::magic_layer $shield] [expr {$shield_left - 140 * $steps - 100}] -500 \
            [expr {$shield_right + 200}] $top
        ::rechold::via_stack $shield met4 [expr {$shield_right - 140 * $steps}] -300
        ::rechold::via_stack $shield met4 [expr {$shield_left - 140 * $steps}] -300
    }

    # Keep the spines and the units' rows for a caller that wires the array into a larger cell
    set ::rechold::drawn [dict create @outline [list $outer_left $bottom $outer_right $top]]
    for {set r 0} {$r < $rows} {incr r} {
        set dy [expr {$r * $pitch_y + $channel - $py1}]
        dict lappend ::rechold::drawn @rows [list [expr {$cy1 + $dy}] [expr {$cy2 + $dy}]]
    }
    dict for {key x} $spines {
        lassign [split $key ,] side net
        set y1 [expr {$net eq "SHIELD" ? -400 : [dict get $lowest $net] - $half}]
        dict lappend ::rechold::drawn @spines [list $net $x $y1 $half]
    }
    return [list $outer_left $bottom $outer_right $top]
}

# Return the centre of a channel's track, counted up from the row below
proc ::rechold::cap_array::track_y {channel index pitch_y offsets} {
    return [expr {$channel * $pitch_y + [lindex $offsets $index]}]
}

# Return a rectangle along a segment, widened across it and extended past each end
proc ::rechold::shielded_route::band {a b across before after} {
    lassign $a x1 y1
    lassign $b x2 y2
    if {$y1 == $y2} {
        if {$x1 < $x2} {
            return [list [expr {$x1 - $before}] [expr {$y1 - $across}] [expr {$x2 + $after}] [expr {$y1 + $across}]]
        }
        return [list [expr {$x2 - $after}] [expr {$y1 - $across}] [expr {$x1 + $before}] [expr {$y1 + $across}]]
    }
    if {$y1 < $y2} {
        return [list [expr {$x1 - $across}] [expr {$y1 - $before}] [expr {$x1 + $across}] [expr {$y2 + $after}]]
    }
    return [list [expr {$x1 - $across}] [expr {$y2 - $after}] [expr {$x1 + $across}] [expr {$y1 + $before}]]
}

proc ::rechold::shielded_route::draw {plan} {
    set params [dict get $plan params]

    # Make the end unit first, because the kit's generator sets the grid scale
    if {[dict get $params ends] eq "mim"} {
        set size [dict get $params end_size]
        set unit [::rechold::mim_unit [dict get $plan kit] $size $size]
    }
    set layer [dict get $plan params layer]
    set magic_layer [::rechold::magic_layer $layer]
    set points {}
    foreach point [dict get $plan points] {
        lappend points [lmap value $point {::rechold::units_of $value}]
    }
    set half [expr {[::rechold::units_of [dict get $params width]] / 2}]
    set inner [expr {$half + [::rechold::units_of [dict get $params spacing]]}]
    set shield [::rechold::units_of [dict get $params shield_width]]
    set outer [expr {$inner + $shield}]
    set last [expr {[llength $points] - 1}]

    # Paint all shields, then open every channel, then paint the wire, so that no corner cuts it
    set planes [dict get $plan planes]
    foreach pass {shield open wire} {
        for {set i 0} {$i < $last} {incr i} {
            set a [lindex $points $i]
            set b [lindex $points $i+1]
            set first [expr {$i == 0}]
            set final [expr {$i + 1 == $last}]
            if {$pass eq "wire"} {
                ::rechold::paint_rect $magic_layer {*}[band $a $b $half $half $half]
            } elseif {![llength $planes]} {
                continue
            } elseif {$pass eq "shield"} {
                set band [band $a $b $outer [expr {$first ? 0 : $outer}] [expr {$final ? 0 : $outer}]]
                foreach metal [list $layer {*}$planes] {
                    ::rechold::paint_rect [::rechold::magic_layer $metal] {*}$band
                }
            } else {
                box values {*}[band $a $b $inner [expr {$first ? $outer : $inner}] [expr {$final ? $outer : $inner}]]
                erase $magic_layer
            }
        }
    }

    # Stitch the side shields to both planes, the two kinds of via staggered
    if {[llength $planes]} {
        set lower [lindex $planes 0]
        set step 800
        for {set i 0} {$i < $last} {incr i} {
            lassign [lindex $points $i] x1 y1
            lassign [lindex $points $i+1] x2 y2
            set length [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
            set ux [expr {($x2 - $x1) / $length}]
            set uy [expr {($y2 - $y1) / $length}]
            set offset [expr {$inner + $shield / 2}]
            for {set along 200} {$along <= $length - 200} {incr along $step} {
                foreach side {-1 1} {
                    set x [expr {$x1 + $ux * $along - $uy * $side * $offset}]
                    set y [expr {$y1 + $uy * $along + $ux * $side * $offset}]
                    if {$along % (2 * $step) == 200} {
                        ::rechold::via_up $lower $x $y
                    } else {
                        ::rechold::via_up $layer $x $y
                    }
                }
            }
        }
    }

    # Draw the crossing line two levels up
    set aggressor [dict get $params aggressor]
    set outline [::rechold::bounds [lmap p $points {list {*}$p {*}$p}]]
    if {[llength $aggressor]} {
        lassign [lmap value $aggressor {::rechold::units_of $value}] ax ay
        set over [::rechold::magic_layer [neighbour $layer 2 aggressor]]
        set across [expr {[::rechold::units_of [dict get $params aggressor_width]] / 2}]
        set reach [expr {$outer + 400}]
        set segment [segment_at [dict get $plan points] {*}$aggressor]
        lassign [lindex $points $segment] x1 y1
        if {$y1 == $ay} {
            set rect [list [expr {$ax - $across}] [expr {$ay - $reach}] [expr {$ax + $across}] [expr {$ay + $reach}]]
        } else {
            set rect [list [expr {$ax - $reach}] [expr {$ay - $across}] [expr {$ax + $reach}] [expr {$ay + $across}]]
        }
        ::rechold::paint_rect $over {*}$rect
        set aggressor_label $rect
    }

    # Join a MIM unit's top plate to each end of the wire
    set index 0
    set labels {}
    if {[dict get $params ends] eq "mim"} {
        foreach {end before} [list 0 1 $last [expr {$last - 1}]] {
            lassign [lindex $points $end] ex ey
            lassign [lindex $points $before] bx by
            set ux [expr {$ex == $bx ? 0 : ($ex > $bx ? 1 : -1)}]
            set uy [expr {$ey == $by ? 0 : ($ey > $by ? 1 : -1)}]
            set label [end_unit $unit $layer $ex $ey $ux $uy $half C[incr index]]
            lappend labels END$index $label
        }
    }

    # Label the ports
    set position 0
    foreach port [dict get $plan ports] {
        incr position
        switch -glob $port {
            ROUTE {
                lassign [lindex $points 0] x y
                ::rechold::port_label ROUTE $magic_layer $position [expr {$x - $half}] [expr {$y - $half}] \
                    [expr {$x + $half}] [expr {$y + $half}]
            }
            SHIELD {
                lassign [lindex $points 0] x y
                lassign [lindex $points 1] nx ny
                set side [band [list $x $y] [list $nx $ny] $outer 0 0]
                set probe [expr {$y == $ny ? [list [lindex $side 0] [lindex $side 1] [expr {[lindex $side 0] + $shield}] [expr {[lindex $side 1] + $shield}]] \
                    : [list [lindex $side 0] [lindex $side 1] [expr {[lindex $side 0] + $shield}] [expr {[lindex $side 1] + $shield}]]}]
                ::rechold::port_label SHIELD $magic_layer $position {*}$probe
            }
            AGGRESSOR {
                lassign $aggressor_label x1 y1 x2 y2
                ::rechold::port_label AGGRESSOR [::rechold::magic_layer [neighbour $layer 2 aggressor]] $position \
                    $x1 $y1 [expr {min($x2, $x1 + 80)}] [expr {min($y2, $y1 + 80)}]
            }
            END* {
                ::rechold::port_label $port metal4 $position {*}[dict get $labels $port]
            }
        }
    }
    select top cell
    return [box values]
}

# Place one MIM unit past a route end and lead the wire into its top plate
proc ::rechold::shielded_route::end_unit {unit layer ex ey ux uy half name} {
    lassign [dict get $unit capm] cx1 cy1 cx2 cy2
    lassign [dict get $unit plate] px1 py1 px2 py2
    lassign [dict get $unit contact] kx1 ky1 kx2 ky2
    set magic_layer [::rechold::magic_layer $layer]

    # Run the wire on past the end, then climb to metal4
    set stack {met1 met2 met3 met4}
    set x [expr {$ex + $ux * 200}]
    set y [expr {$ey + $uy * 200}]
    ::rechold::paint_rect $magic_layer [expr {min($ex, $x) - $half}] [expr {min($ey, $y) - $half}] \
        [expr {max($ex, $x) + $half}] [expr {max($ey, $y) + $half}]
    for {set level [lsearch {li1 met1 met2 met3 met4} $layer]} {$level < 4} {incr level} {
        set metal [lindex {li1 met1 met2 met3 met4} $level]
        ::rechold::via_up $metal $x $y
        set nx [expr {$x + $ux * 140}]
        set ny [expr {$y + $uy * 140}]
        if {$level < 3} {
            set next [::rechold::magic_layer [lindex {li1 met1 met2 met3 met4} [expr {$level + 1}]]]
            ::rechold::paint_rect $next [expr {min($x, $nx) - 50}] [expr {min($y, $ny) - 50}] \
                [expr {max($x, $nx) + 50}] [expr {max($y, $ny) + 50}]
            set x $nx
            set y $ny
        }
    }

    # Place the unit clear of the route, entering its top plate from the near side
    set gap 500
    set width [expr {$cx2 - $cx1}]
    if {$ux > 0} {
        set dx [expr {$x + $gap - $px1}]
        set dy [expr {$y - ($cy1 + $cy2) / 2}]
        set enter [list [expr {$cx1 + $dx + 200}] $y]
    } elseif {$uy > 0} {
        set dx [expr {$x - ($cx1 + $cx2) / 2}]
        set dy [expr {$y + $gap - $py1}]
        set enter [list $x [expr {$cy1 + $dy + 200}]]
    } elseif {$uy < 0} {
        set dx [expr {$x - ($cx1 + $cx2) / 2}]
        set dy [expr {$y - $gap - $py2}]
        set enter [list $x [expr {$cy2 + $dy - 200}]]
    } else {
        # Turn up before the unit, whose contact side faces the route when it lies to the left
        set turn [expr {$x - $gap - ($px2 - $cx2)}]
        set dx [expr {$turn - ($cx1 + $cx2) / 2}]
        set dy [expr {$y + $gap - $py1}]
        ::rechold::paint_rect metal4 [expr {$turn - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
        set x $turn
        set enter [list $x [expr {$cy1 + $dy + 200}]]
    }
    box values [expr {$px1 + $dx}] [expr {$py1 + $dy}] [expr {$px1 + $dx}] [expr {$py1 + $dy}]
    getcell [dict get $unit def]
    identify $name
    select clear
    lassign $enter tx ty
    ::rechold::paint_rect metal4 [expr {min($x, $tx) - 40}] [expr {min($y, $ty) - 40}] \
        [expr {max($x, $tx) + 40}] [expr {max($y, $ty) + 40}]
    return [list [expr {$kx1 + $dx}] [expr {$ky2 + $dy - 80}] [expr {$kx2 + $dx}] [expr {$ky2 + $dy}]]
}
