# Shielded route primitive

namespace eval ::rechold::shielded_route {
    variable defaults {
        path required
        layer required
        width 0.4
        spacing 0.4
        shield_width 0.5
        shielded 1
        ends mim
        end_size 4
        aggressor {}
        aggressor_width 0.4
    }

    # Least width and spacing of each metal, in um
    variable rules {
        li1  {width 0.17 spacing 0.17}
        met1 {width 0.14 spacing 0.14}
        met2 {width 0.14 spacing 0.14}
        met3 {width 0.3 spacing 0.3}
        met4 {width 0.3 spacing 0.3}
        met5 {width 1.6 spacing 1.6}
    }
    variable kit sky130_fd_pr__cap_mim_m3_1
}

# Return the metal a number of levels away, or fail naming what is missing
proc ::rechold::shielded_route::neighbour {layer step what} {
    set stack {li1 met1 met2 met3 met4 met5}
    set index [expr {[lsearch $stack $layer] + $step}]
    if {$index < 0 || $index >= [llength $stack]} {
        set side [expr {$step < 0 ? "below" : "above"}]
        error "layer: $layer has no layer $side for its $what"
    }
    return [lindex $stack $index]
}

# Read the path into points and check that every segment runs along an axis
proc ::rechold::shielded_route::check_path {path} {
    if {[catch {llength $path} count] || $count % 2 != 0} {
        error "path: '$path' is not a list of x y pairs"
    }
    foreach value $path {
        if {![string is double -strict $value]} {
            error "path: '$value' is not a number"
        }
        if {abs($value * 200 - round($value * 200)) > 1e-6} {
            error "path: $value um is off the 5 nm grid"
        }
    }
    if {$count < 4} {
        error "path: a route needs two points or more, not [expr {$count / 2}]"
    }
    set points {}
    foreach {x y} $path {
        lappend points [list $x $y]
    }
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points $i-1] x1 y1
        lassign [lindex $points $i] x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "path: segment $i from ($x1, $y1) to ($x2, $y2) is diagonal"
        }
        if {$x1 == $x2 && $y1 == $y2} {
            error "path: segment $i has no length"
        }
    }
    return $points
}

proc ::rechold::shielded_route::plan {cell params} {
    variable defaults
    variable rules
    variable kit
    set params [::rechold::merge_params shielded_route $defaults $params]
    ::rechold::require_name [dict create cell $cell] cell
    set points [check_path [dict get $params path]]
    set layer [dict get $params layer]
    if {![dict exists $rules $layer]} {
        error "layer: unknown layer '$layer', expected one of [join [dict keys $rules] {, }]"
    }
    set shielded [::rechold::require_count $params shielded 0 1]
    set planes {}
    if {$shielded} {
        set planes [list [neighbour $layer -1 "lower plane"] [neighbour $layer 1 "upper plane"]]
    }

    # Check the widths against the layer's rules and the vias that stitch the shields
    set least [dict get $rules $layer width]
    set width [::rechold::require_number $params width]
    if {$width < $least - 1e-9} {
        error "width: $width um is under the $least um that $layer allows"
    }
    set spacing [::rechold::require_number $params spacing]
    set gap [dict get $rules $layer spacing]
    if {$spacing < $gap - 1e-9} {
        error "spacing: $spacing um is under the $gap um that $layer allows"
    }
    set shield_width [::rechold::require_number $params shield_width]
    set pad [expr {$layer eq "met4" ? 1.6 : 0.5}]
    if {$shielded && $shield_width < $pad - 1e-9} {
        error "shield_width: $shield_width um is under the $pad um that a stitching via on $layer needs"
    }

    # Check the crossing line of the sign-off cell
    set aggressor [dict get $params aggressor]
    set ports {ROUTE SHIELD}
    if {[llength $aggressor]} {
        if {[llength $aggressor] != 2} {
            error "aggressor: '$aggressor' is not one x y point"
        }
        set over [neighbour $layer 2 "aggressor"]
        set crossing [::rechold::require_number $params aggressor_width]
        set least [dict get $rules $over width]
        if {$crossing < $least - 1e-9} {
            error "aggressor_width: $crossing um is under the $least um that $over allows"
        }
        if {[segment_at $points {*}$aggressor] < 0} {
            error "aggressor: ($aggressor) is not inside a segment of the path"
        }
        lappend ports AGGRESSOR
    }
    set ends [::rechold::require_choice $params ends {mim open}]
    set devices {}
    if {$ends eq "mim"} {
        set size [::rechold::require_number $params end_size 2 30]
        lappend ports END1 END2
        set devices [list [list END1 $size] [list END2 $size]]
    }
    return [dict create cell $cell primitive shielded_route params $params ports $ports \
        points $points planes $planes kit $kit devices $devices]
}

# Return the index of the segment that holds a point inside it, or -1
proc ::rechold::shielded_route::segment_at {points x y} {
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points $i-1] x1 y1
        lassign [lindex $points $i] x2 y2
        if {$x1 == $x2 && $x == $x1 && $y > min($y1, $y2) && $y < max($y1, $y2)} {
            return [expr {$i - 1}]
        }
        if {$y1 == $y2 && $y == $y1 && $x > min($x1, $x2) && $x < max($x1, $x2)} {
            return [expr {$i - 1}]
        }
    }
    return -1
}

# Return the subcircuit lines: one MIM unit at each end, top plate on the route
proc ::rechold::shielded_route::device_lines {plan} {
    set lines {}
    set count 0
    foreach device [dict get $plan devices] {
        lassign $device port size
        lappend lines [format "XC%d ROUTE %s %s w=%s l=%s" [incr count] $port [dict get $plan kit] $size $size]
    }
    return $lines
}
