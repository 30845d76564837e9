# Device rows, tracks and rings

# Draw a tap ring of li and metal1 around a box, with contacts at a pitch
proc ::rechold::draw_ring {type box width pitch} {
    lassign $box ix1 iy1 ix2 iy2
    set rw [units_of $width]
    set step [units_of $pitch]
    set ox1 [expr {$ix1 - $rw}]; set oy1 [expr {$iy1 - $rw}]
    set ox2 [expr {$ix2 + $rw}]; set oy2 [expr {$iy2 + $rw}]
    set tap [expr {$type eq "ptap" ? "psd" : "nsd"}]
    set cut [expr {$type eq "ptap" ? "psc" : "nsc"}]
    if {$type eq "nwell"} {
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

proc ::rechold::add_net {list net} {
    if {$net ni $list} {
        lappend list $net
    }
    return $list
}

# Draw every row of a plan with its tracks, jumpers and ring
proc ::rechold::draw_plan {plan} {
    variable track_half
    variable track_pitch
    variable clearance
    variable device_gap
    variable jumper_pitch
    variable ring_margin
    variable via_cut
    variable via_long

    set bulk [dict get $plan bulk]
    set tracks {}
    set boxes {}
    set previous ""
    set count 0
    foreach row [dict get $plan rows] {
        set gate [dict get $row gate]
        set slots [dict get $row slots]
        set infos {}
        foreach slot $slots {
            lappend infos [device_cell [dict get $slot device] [dict get $slot w] \
                [dict get $slot l] [dict get $slot nf] $gate]
        }

        # Sort the row's nets onto the two sides
        set gate_nets [list $bulk]
        set stripe_nets [list $bulk]
        foreach slot $slots {
            set gate_nets [add_net $gate_nets [dict get $slot gate]]
            set stripe_nets [add_net $stripe_nets [dict get $slot source]]
            set stripe_nets [add_net $stripe_nets [dict get $slot drain]]
        }
        if {$gate eq "top"} {
            set below $stripe_nets
            set above $gate_nets
        } else {
            set below $gate_nets
            set above $stripe_nets
        }

        # Stack the row over the previous one
        lassign [row_edges [lindex $infos 0] $gate] low_edge high_edge
        set lowest [expr {$low_edge - $clearance - ([llength $below] - 1) * $track_pitch}]
        set y [expr {$previous eq "" ? 0 : $previous + $track_pitch - $lowest}]
        set bottom [expr {$y + $low_edge}]
        set top [expr {$y + $high_edge}]

        # Place the devices and route their terminals
        set x 0
        foreach slot $slots info $infos {
            incr count
            lassign [place_device $info $x $y D$count] dx dy
            lassign [shift [dict get $info bbox] $dx $dy] bx1 by1 bx2 by2
            lappend boxes [list $bx1 $by1 $bx2 $by2]
            set x [expr {$bx2 + $device_gap}]

            set pads {}
            foreach pad [dict get $info pads] {
                lappend pads [shift $pad $dx $dy]
            }
            lassign [bounds $pads] gx1 gy1 gx2 gy2
            paint_rect metal1 $gx1 $gy1 $gx2 $gy2
            set gx [expr {($gx1 + $gx2) / 2}]
            set net [dict get $slot gate]
            if {$gate eq "top"} {
                set ty [expr {$top + $clearance + [lsearch $above $net] * $track_pitch}]
                paint_rect metal1 [expr {$gx - $via_cut}] $gy2 [expr {$gx + $via_cut}] $ty
            } else {
                set ty [expr {$bottom - $clearance - [lsearch $below $net] * $track_pitch}]
                paint_rect metal1 [expr {$gx - $via_cut}] $ty [expr {$gx + $via_cut}] $gy1
            }
            via1 $gx $ty
            dict lappend tracks [list $net $ty] $gx

            set stripes {}
            foreach stripe [dict get $info stripes] {
                lappend stripes [shift $stripe $dx $dy]
            }
            set sides [expr {$gate eq "top" ? $below : $above}]
            set edge [expr {$gate eq "top" ? $bottom : $top}]
            set sense [expr {$gate eq "top" ? -1 : 1}]
            if {[dict get $slot dummy]} {
                # Tie a dummy's stripes with one block down to its track, since separate pads would sit too close
                lassign [bounds $stripes] sx1 sy1 sx2 sy2
                set sx [expr {($sx1 + $sx2) / 2}]
                set ty [expr {$edge + $sense * ($clearance + [lsearch $sides $bulk] * $track_pitch)}]
                paint_rect metal1 $sx1 $edge $sx2 [expr {$ty - $sense * $via_cut}]
                via1 $sx $ty
                dict lappend tracks [list $bulk $ty] $sx
                continue
            }
            set index 0
            foreach stripe $stripes {
                lassign $stripe sx1 sy1 sx2 sy2
                set net [dict get $slot [expr {$index % 2 ? "drain" : "source"}]]
                incr index
                set sx [expr {($sx1 + $sx2) / 2}]
                set ty [expr {$edge + $sense * ($clearance + [lsearch $sides $net] * $track_pitch)}]
                paint_rect metal1 $sx1 $edge $sx2 $ty
                via1 $sx $ty
                dict lappend tracks [list $net $ty] $sx
            }
        }
        set previous [expr {$top + $clearance + ([llength $above] - 1) * $track_pitch}]
    }
    return [finish_plan $plan $tracks $boxes]
}

# Join each net's tracks, draw the ring and label the ports
proc ::rechold::finish_plan {plan tracks boxes} {
    variable track_half
    variable clearance
    variable jumper_pitch
    variable ring_margin
    variable via_cut
    variable via_long

    set bulk [dict get $plan bulk]
    lassign [bounds $boxes] left low right high

    # Give each net with several tracks a jumper column
    set jumpers {}
    set column [expr {$right + $clearance}]
    dict for {key xs} $tracks {
        set net [lindex $key 0]
        if {$net eq $bulk || [dict exists $jumpers $net]} {
            continue
        }
        set count [llength [lsearch -all -index 0 [dict keys $tracks] $net]]
        if {$count > 1} {
            dict set jumpers $net $column
            incr column $jumper_pitch
        }
    }
    set far [expr {[dict size $jumpers] ? $column - $jumper_pitch + $via_long : $right}]
    foreach key [dict keys $tracks] {
        set y [lindex $key 1]
        set low [expr {min($low, $y - $track_half)}]
        set high [expr {max($high, $y + $track_half)}]
    }
    set inner [list [expr {$left - $ring_margin}] [expr {$low - $ring_margin}] \
        [expr {$far + $ring_margin}] [expr {$high + $ring_margin}]]

    set guard [dict get $plan guard]
    set outline $inner
    set ring_x ""
    if {[dict get $guard type] ne "none"} {
        set outline [draw_ring [dict get $guard type] $inner [dict get $guard width] [dict get $guard pitch]]
        set ring_x [expr {([lindex $outline 0] + [lindex $inner 0]) / 2}]
    }

    # Paint the tracks
    set starts {}
    dict for {key xs} $tracks {
        lassign $key net y
        set x1 [expr {min($left, [tcl::mathfunc::min {*}$xs] - $via_long)}]
        set x2 [expr {max($right, [tcl::mathfunc::max {*}$xs] + $via_long)}]
        if {$net eq $bulk && $ring_x ne ""} {
            set x1 [expr {$ring_x - $via_long}]
            via1 $ring_x $y
        }
        if {[dict exists $jumpers $net]} {
            set x2 [expr {[dict get $jumpers $net] + $via_long}]
            via1 [dict get $jumpers $net] $y
        }
        paint_rect metal2 $x1 [expr {$y - $track_half}] $x2 [expr {$y + $track_half}]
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
        paint_rect metal1 [expr {$x - $via_cut}] [tcl::mathfunc::min {*}$ys] \
            [expr {$x + $via_cut}] [tcl::mathfunc::max {*}$ys]
    }

    # Label every port on its first track
    set index 0
    foreach port [dict get $plan ports] {
        incr index
        if {$port eq $bulk && ![dict exists $starts $port] && $ring_x ne ""} {
            set rw [expr {[lindex $inner 0] - [lindex $outline 0]}]
            port_label $port metal1 $index [lindex $outline 0] [lindex $inner 1] \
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
