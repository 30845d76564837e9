# Device rows, tracks and rings

# Draw a tap ring of li and metal1 around a box, with contacts at a pitch
proc ::rechold::draw_ring {type box width pitch {fill 1}} {
    lassign $box ix1 iy1 ix2 iy2
    set rw [units_of $width]
    set step [units_of $pitch]
    set ox1 [expr {$ix1 - $rw}]; set oy1 [expr {$iy1 - $rw}]
    set ox2 [expr {$ix2 + $rw}]; set oy2 [expr {$iy2 + $rw}]
    set tap [expr {$type eq "ptap" ? "psd" : "nsd"}]
    set cut [expr {$type eq "ptap" ? "psc" : "nsc"}]
    if {$type eq "nwell" && $fill} {
        paint_rect nwell [expr {$ox1 - 36}] [expr {$oy1 - 36}] [expr {$ox2 + 36}] [expr {$oy2 + 36}]
    }
    set sides [list \
        [list $ox1 $oy1 $ox2 $iy1] [list $ox1 $iy2 $ox2 $oy2] \
        [list $ox1 $iy1 $ix1 $iy2] [list $ix2 $iy1 $ox2 $iy2]]
    foreach side $sides {
        foreach layer [list $tap locali metal1] {
            paint_rect $layer {*}$side
        }
    }

    # Place contact squares along each straight side, clear of the corners
    set half 17
    set start [expr {$rw + 50}]
    set centres {}
    foreach y [list [expr {($oy1 + $iy1) / 2}] [expr {($iy2 + $oy2) / 2}]] {
        for {set x [expr {$ox1 + $start}]} {$x <= $ox2 - $start} {incr x $step} {
            lappend centres $x $y
        }
    }
    foreach x [list [expr {($ox1 + $ix1) / 2}] [expr {($ix2 + $ox2) / 2}]] {
        for {set y [expr {$oy1 + $start}]} {$y <= $oy2 - $start} {incr y $step} {
            lappend centres $x $y
        }
    }
    foreach {x y} $centres {
        paint_rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        paint_rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    return [list $ox1 $oy1 $ox2 $oy2]
}

# Isolate p-tap rings standing in a row in one deep n-well, with an n-well band around them all
# and an n-well strip between neighbours, so that each ring's p-well is an island of its own
proc ::rechold::draw_islands {outlines} {
    variable isolation
    set gap [units_of [dict get $isolation gap]]
    set band [units_of [dict get $isolation band]]
    set inside [units_of [dict get $isolation inside]]
    lassign [bounds $outlines] x1 y1 x2 y2

    # Paint the band as four sides, leaving the p-wells open inside it
    set bx1 [expr {$x1 - $gap}]
    set by1 [expr {$y1 - $gap}]
    set bx2 [expr {$x2 + $gap}]
    set by2 [expr {$y2 + $gap}]
    set ox1 [expr {$bx1 - $band}]
    set oy1 [expr {$by1 - $band}]
    set ox2 [expr {$bx2 + $band}]
    set oy2 [expr {$by2 + $band}]
    foreach side [list [list $ox1 $oy1 $ox2 $by1] [list $ox1 $by2 $ox2 $oy2] \
            [list $ox1 $by1 $bx1 $by2] [list $bx2 $by1 $ox2 $by2]] {
        paint_rect nwell {*}$side
    }
    paint_rect dnwell [expr {$bx1 - $inside}] [expr {$by1 - $inside}] [expr {$bx2 + $inside}] [expr {$by2 + $inside}]

    # Split neighbouring islands with a strip that joins the band above and below
    set sorted [lsort -integer -index 0 $outlines]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        set left [expr {[lindex $sorted $i-1 2] + $gap}]
        set right [expr {[lindex $sorted $i 0] - $gap}]
        if {$right - $left < [units_of [dict get $isolation strip]]} {
            error [format "islands %d and %d stand %.2f um apart, too close for an n-well strip between them" \
                [expr {$i - 1}] $i [expr {($right - $left + 2 * $gap) / 200.0}]]
        }
        paint_rect nwell $left $by1 $right $by2
    }

    # Tap the band along its middle
    set tap [units_of [dict get $isolation tap]]
    set margin [expr {($band - $tap) / 2}]
    set taps [draw_ring nwell [list [expr {$bx1 - $margin}] [expr {$by1 - $margin}] \
        [expr {$bx2 + $margin}] [expr {$by2 + $margin}]] [dict get $isolation tap] 0.38 0]
    return [list [list $ox1 $oy1 $ox2 $oy2] $taps [list [expr {$bx1 - $inside}] [expr {$by1 - $inside}] \
        [expr {$bx2 + $inside}] [expr {$by2 + $inside}]]]
}

# Draw a contacted tap strip on li, joining the ring on both sides
proc ::rechold::draw_strip {type x1 x2 y width pitch} {
    set half [expr {[units_of $width] / 2}]
    set step [units_of $pitch]
    set tap [expr {$type eq "ptap" ? "psd" : "nsd"}]
    set cut [expr {$type eq "ptap" ? "psc" : "nsc"}]
    foreach layer [list $tap locali] {
        paint_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
    set start [expr {$x1 + 2 * $half + 50}]
    for {set x $start} {$x <= $x2 - 2 * $half - 50} {incr x $step} {
        paint_rect $cut [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    }
}

# Return the vertical extents of a row's features, from its bounding box corner
proc ::rechold::row_edges {info gate} {
    lassign [dict get $info bbox] bx1 by1
    set stripes [bounds [dict get $info stripes]]
    set pads [bounds [dict get $info pads]]
    if {$gate eq "top"} {
        return [list [expr {[lindex $stripes 1] - $by1}] [expr {[lindex $pads 3] - $by1}]]
    }
    return [list [expr {[lindex $pads 1] - $by1}] [expr {[lindex $stripes 3] - $by1}]]
}

# Return each net's track centre offset from the row edge, with wide rails pushed outward
proc ::rechold::track_offsets {nets widths} {
    variable track_half
    variable track_pitch
    variable clearance
    set gap [expr {$track_pitch - 2 * $track_half}]
    set offsets {}
    set offset $clearance
    set previous ""
    foreach net $nets {
        set half [track_half_of $net $widths]
        if {$previous ne ""} {
            set offset [expr {$offset + $previous + $gap + $half}]
        } elseif {$half > $track_half} {
            set offset [expr {$offset + $half - $track_half}]
        }
        dict set offsets $net $offset
        set previous $half
    }
    return $offsets
}

proc ::rechold::rail_halves {plan} {
    set halves {}
    dict for {net width} [dict get $plan rails] {
        dict set halves $net [expr {[units_of $width] / 2}]
    }
    return $halves
}

proc ::rechold::track_half_of {net widths} {
    variable track_half
    if {[dict exists $widths $net]} {
        return [dict get $widths $net]
    }
    return $track_half
}

# Return half the width of a net's jumper, as wide as the net's track where that is a rail
proc ::rechold::jumper_half {net widths} {
    variable via_cut
    if {[dict exists $widths $net]} {
        return [expr {max($via_cut, [dict get $widths $net])}]
    }
    return $via_cut
}

# Draw a via1 array over a box, with both metals covering it
proc ::rechold::wide_via1 {x1 y1 x2 y2} {
    paint_rect metal1 $x1 $y1 $x2 $y2
    paint_rect metal2 $x1 $y1 $x2 $y2
    paint_rect via1 [expr {$x1 + 20}] [expr {$y1 + 20}] [expr {$x2 - 20}] [expr {$y2 - 20}]
}

proc ::rechold::add_net {list net} {
    if {$net ni $list} {
        lappend list $net
    }
    return $list
}

# Map a net to its track level, where every local strap shares one level
proc ::rechold::level_of {net locals} {
    if {$net in $locals} {
        return @local
    }
    return $net
}

# Draw every row of a plan with its tracks, jumpers and ring
proc ::rechold::draw_plan {plan} {
    variable track_half
    variable track_pitch
    variable device_gap
    variable via_cut

    set bulk [dict get $plan bulk]
    set widths [rail_halves $plan]
    set locals [expr {[dict exists $plan locals] ? [dict get $plan locals] : {}}]
    set rows [dict get $plan rows]

    # Make every device cell and size the columns shared by the rows
    set cells {}
    set columns {}
    foreach row $rows {
        set infos {}
        set index 0
        foreach slot [dict get $row slots] {
            set info [device_cell [dict get $slot device] [dict get $slot w] \
                [dict get $slot l] [dict get $slot nf] [dict get $row gate]]
            lappend infos $info
            lassign [dict get $info bbox] bx1 by1 bx2 by2
            set width [expr {$bx2 - $bx1}]
            if {$index < [llength $columns]} {
                lset columns $index [expr {max([lindex $columns $index], $width)}]
            } else {
                lappend columns $width
            }
            incr index
        }
        lappend cells $infos
    }

    set tracks {}
    set boxes {}
    set strips {}
    set previous ""
    set previous_local ""
    set count 0
    foreach row $rows infos $cells {
        set gate [dict get $row gate]
        set slots [dict get $row slots]

        # Sort the row's nets onto the two sides, local straps farthest out
        set gate_nets [list $bulk]
        set stripe_nets [list $bulk]
        foreach slot $slots {
            set gate_nets [add_net $gate_nets [dict get $slot gate]]
            foreach end {source drain} {
                set net [dict get $slot $end]
                if {$net ni $locals} {
                    set stripe_nets [add_net $stripe_nets $net]
                }
            }
        }
        set has_local 0
        foreach slot $slots {
            if {[dict get $slot source] in $locals || [dict get $slot drain] in $locals} {
                set has_local 1
            }
        }
        if {$has_local} {
            lappend stripe_nets @local
        }
        if {$gate eq "top"} {
            set below $stripe_nets
            set above $gate_nets
        } else {
            set below $gate_nets
            set above $stripe_nets
        }

        # Stack the row over the previous one, sharing the strap level where both rows have one
        set below_at [track_offsets $below $widths]
        set above_at [track_offsets $above $widths]
        set last [lindex $below end]
        lassign [row_edges [lindex $infos 0] $gate] low_edge high_edge
        set lowest [expr {$low_edge - [dict get $below_at $last] - [track_half_of $last $widths]}]
        if {$previous eq ""} {
            set y 0
        } elseif {$last eq "@local" && $previous_local ne ""} {
            set y [expr {$previous_local - $low_edge + [dict get $below_at @local]}]
        } else {
            set y [expr {$previous + $track_pitch - 2 * $track_half - $lowest}]
        }
        set bottom [expr {$y + $low_edge}]
        set top [expr {$y + $high_edge}]
        if {$previous ne ""} {
            lappend strips [expr {($previous + $y + $lowest) / 2}]
        }

        # Place each device centred in its column and route its terminals
        set x 0
        foreach slot $slots info $infos column [lrange $columns 0 [expr {[llength $slots] - 1}]] {
            incr count
            lassign [dict get $info bbox] bx1 by1 bx2 by2
            set offset [expr {($column - ($bx2 - $bx1)) / 2}]
            lassign [place_device $info [expr {$x + $offset}] $y D$count] dx dy
            lappend boxes [shift [dict get $info bbox] $dx $dy]
            set x [expr {$x + $column + $device_gap}]

            set pads {}
            foreach pad [dict get $info pads] {
                lappend pads [shift $pad $dx $dy]
            }
            lassign [bounds $pads] gx1 gy1 gx2 gy2
            paint_rect metal1 $gx1 $gy1 $gx2 $gy2
            set gx [expr {($gx1 + $gx2) / 2}]
            set net [dict get $slot gate]
            if {$gate eq "top"} {
                set ty [expr {$top + [dict get $above_at $net]}]
                paint_rect metal1 [expr {$gx - $via_cut}] $gy2 [expr {$gx + $via_cut}] $ty
            } else {
                set ty [expr {$bottom - [dict get $below_at $net]}]
                paint_rect metal1 [expr {$gx - $via_cut}] $ty [expr {$gx + $via_cut}] $gy1
            }
            via1 $gx $ty
            dict lappend tracks [list $net $ty] $gx

            set stripes {}
            foreach stripe [dict get $info stripes] {
                lappend stripes [shift $stripe $dx $dy]
            }
            set sides [expr {$gate eq "top" ? $below_at : $above_at}]
            set edge [expr {$gate eq "top" ? $bottom : $top}]
            set sense [expr {$gate eq "top" ? -1 : 1}]
            if {[dict get $slot dummy]} {
                # Tie a dummy's stripes with one block down to its track, since separate pads would sit too close
                lassign [bounds $stripes] sx1 sy1 sx2 sy2
                set sx [expr {($sx1 + $sx2) / 2}]
                set ty [expr {$edge + $sense * [dict get $sides $bulk]}]
                paint_rect metal1 $sx1 $edge $sx2 [expr {$ty - $sense * $via_cut}]
                via1 $sx $ty
                dict lappend tracks [list $bulk $ty] $sx
                continue
            }
            set index 0
            foreach stripe $stripes {
                lassign $stripe sx1 sy1 sx2 sy2
                set odd [expr {($index % 2) != ([dict get $slot sources] eq "odd")}]
                set net [dict get $slot [expr {$odd ? "drain" : "source"}]]
                incr index
                set sx [expr {($sx1 + $sx2) / 2}]
                set ty [expr {$edge + $sense * [dict get $sides [level_of $net $locals]]}]
                paint_rect metal1 $sx1 $edge $sx2 $ty
                via1 $sx $ty
                dict lappend tracks [list $net $ty] $sx
            }
        }
        set last [lindex $above end]
        set previous [expr {$top + [dict get $above_at $last] + [track_half_of $last $widths]}]
        set previous_local [expr {$last eq "@local" ? $top + [dict get $above_at @local] : ""}]
    }
    return [finish_plan $plan $tracks $boxes $strips]
}

# Join each net's tracks, draw the ring and label the ports
proc ::rechold::finish_plan {plan tracks boxes strips} {
    variable drawn
    variable track_half
    variable clearance
    variable jumper_pitch
    variable ring_margin
    variable via_cut
    variable via_long

    set bulk [dict get $plan bulk]
    set widths [rail_halves $plan]
    set locals [expr {[dict exists $plan locals] ? [dict get $plan locals] : {}}]
    lassign [bounds $boxes] left low right high

    # Give each net with several tracks a jumper column
    set jumpers {}
    set column [expr {$right + $clearance}]
    dict for {key xs} $tracks {
        set net [lindex $key 0]
        if {$net eq $bulk || $net in $locals || [dict exists $jumpers $net]} {
            continue
        }
        set count [llength [lsearch -all -index 0 [dict keys $tracks] $net]]
        if {$count > 1} {
            set half [jumper_half $net $widths]
            set x [expr {$column + $half - $via_cut}]
            dict set jumpers $net $x
            set far [expr {$x + $half + $via_long - $via_cut}]
            set column [expr {$x + $half + $jumper_pitch - $via_cut}]
        }
    }
    if {![dict size $jumpers]} {
        set far $right
    }
    foreach key [dict keys $tracks] {
        lassign $key net y
        set half [track_half_of $net $widths]
        set low [expr {min($low, $y - $half)}]
        set high [expr {max($high, $y + $half)}]
    }
    set inner [list [expr {$left - $ring_margin}] [expr {$low - $ring_margin}] \
        [expr {$far + $ring_margin}] [expr {$high + $ring_margin}]]

    set guard [dict get $plan guard]
    set outline $inner
    set ring_x ""
    if {[dict get $guard type] ne "none"} {
        set type [dict get $guard type]
        set outline [draw_ring $type $inner [dict get $guard width] [dict get $guard pitch]]
        set ring_box $outline
        set ring_x [expr {([lindex $outline 0] + [lindex $inner 0]) / 2}]

        # Run a tap strip between rows, so that no device sits beyond the latch-up tap distance
        foreach y $strips {
            draw_strip $type [lindex $ring_box 0] [lindex $ring_box 2] $y \
                [dict get $guard width] [dict get $guard pitch]
        }
    }

    # Paint the tracks, and keep them for a caller that wires several plans together
    set starts {}
    set drawn [dict create @outline $outline]
    dict for {key xs} $tracks {
        lassign $key net y
        if {$net in $locals} {
            # Keep a local strap to its own column, with a metal1 bar that merges close pads
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - $via_long}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + $via_long}]
            paint_rect metal1 $x1 [expr {$y - $via_cut}] $x2 [expr {$y + $via_cut}]
            paint_rect metal2 $x1 [expr {$y - $track_half}] $x2 [expr {$y + $track_half}]
            continue
        }
        set x1 [expr {min($left, [tcl::mathfunc::min {*}$xs] - $via_long)}]
        set x2 [expr {max($right, [tcl::mathfunc::max {*}$xs] + $via_long)}]
        if {$net eq $bulk && $ring_x ne ""} {
            set x1 [expr {$ring_x - $via_long}]
            via1 $ring_x $y
        }
        if {[dict exists $jumpers $net]} {
            set x [dict get $jumpers $net]
            set jh [jumper_half $net $widths]
            set x2 [expr {$x + $jh + $via_long - $via_cut}]
            if {$jh > $via_cut} {
                wide_via1 [expr {$x - $jh}] [expr {$y - [track_half_of $net $widths]}] \
                    [expr {$x + $jh}] [expr {$y + [track_half_of $net $widths]}]
            } else {
                via1 $x $y
            }
        }
        set half [track_half_of $net $widths]
        paint_rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        dict lappend drawn $net [list $x1 $x2 $y $half]
        if {![dict exists $starts $net]} {
            dict set starts $net [list $x1 $y]
        }
    }
    dict for {net x} $jumpers {
        set ys {}
        foreach key [dict keys $tracks] {
            if {[lindex $key 0] eq $net} {
                lappend ys [lindex $key 1]
            }
        }
        set jh [jumper_half $net $widths]
        paint_rect metal1 [expr {$x - $jh}] [tcl::mathfunc::min {*}$ys] \
            [expr {$x + $jh}] [tcl::mathfunc::max {*}$ys]
    }

    # Label every port on its first track
    set index 0
    foreach port [dict get $plan ports] {
        incr index
        if {$port eq $bulk && ![dict exists $starts $port] && $ring_x ne ""} {
            set rw [expr {[lindex $inner 0] - [lindex $ring_box 0]}]
            port_label $port metal1 $index [lindex $ring_box 0] [lindex $inner 1] \
                [lindex $inner 0] [expr {[lindex $inner 1] + $rw}]
            continue
        }
        if {![dict exists $starts $port]} {
            error "[dict get $plan cell]: port $port has no track"
        }
        lassign [dict get $starts $port] x y
        port_label $port metal2 $index $x [expr {$y - $track_half}] \
            [expr {$x + 2 * $via_long}] [expr {$y + $track_half}]
    }
    return $outline
}
