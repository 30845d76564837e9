# Capacitor array primitive

namespace eval ::rechold::cap_array {
    variable defaults {
        w required
        l required
        rows required
        columns required
        map required
        groups required
        dummy D
        ring 1
        spacing 3.0
        shield met1
        track_width 0.4
    }

    # The kit's unit draws its bottom-plate contact 1.66 um to the right of capm, and capm.11 keeps
    # unrelated metal3 1.34 um from capm, so separate bottom plates can't sit closer than 3.0 um.
    variable contact_reach 1.66
    variable plate_surround 0.2
    variable capm_to_metal3 1.34
    variable spacing_min 3.0
    variable unit_min 2.0
    variable unit_max 30.0
    variable area_cap 2.0
    variable perimeter_cap 0.19
    variable kit sky130_fd_pr__cap_mim_m3_1
}

# Return a unit's capacitance in fF from the kit's area and perimeter coefficients
proc ::rechold::cap_array::unit_ff {w l} {
    variable area_cap
    variable perimeter_cap
    return [expr {$area_cap * $w * $l + $perimeter_cap * 2.0 * ($w + $l)}]
}

# Read the map into rows of letters, bottom row first
proc ::rechold::cap_array::map_rows {params} {
    set rows [dict get $params rows]
    set columns [dict get $params columns]
    set map [dict get $params map]
    if {[llength $map] != $rows} {
        error "map: [llength $map] rows given for an array of $rows rows"
    }
    set result {}
    foreach line [lreverse $map] {
        if {[string length $line] != $columns} {
            error "map: row '$line' is not $columns units long"
        }
        lappend result [split $line ""]
    }
    return $result
}

# Check the groups against the map: letters, counts, dummy ring and centroids
proc ::rechold::cap_array::check_map {params} {
    set ring [::rechold::require_count $params ring 0]
    set least [expr {$ring ? 2 * $ring + 1 : 1}]
    set rows [::rechold::require_count $params rows $least]
    set columns [::rechold::require_count $params columns $least]
    set dummy [dict get $params dummy]
    if {![regexp {^[A-Z]$} $dummy]} {
        error "dummy: '$dummy' is not one capital letter"
    }
    set groups [dict get $params groups]
    set fewest [expr {$ring ? 2 : 1}]
    if {[catch {dict size $groups}] || [dict size $groups] < $fewest} {
        error [expr {$ring ? "groups: two or more groups are needed, each a letter with its unit count" \
            : "groups: one group or more is needed, each a letter with its unit count"}]
    }
    if {[dict get $params shield] eq "none" && $ring} {
        error "shield: none leaves a dummy ring untied, so it needs ring 0"
    }
    dict for {group count} $groups {
        if {![regexp {^[A-Z]$} $group] || $group eq $dummy} {
            error "groups: '$group' is not a capital letter apart from the dummy's"
        }
        if {![string is integer -strict $count] || $count < 1} {
            error "group $group: count '$count' is not a whole number of units"
        }
    }
    set grid [map_rows $params]

    # Count each letter and sum its positions
    set tally {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set letter [lindex $grid $r $c]
            set inner [expr {$r >= $ring && $r < $rows - $ring && $c >= $ring && $c < $columns - $ring}]
            if {$letter ne $dummy && ![dict exists $groups $letter]} {
                error "map: letter '$letter' at row $r, column $c is neither a group nor the dummy"
            }
            if {$letter eq $dummy && [dict get $params shield] eq "none"} {
                error "map: dummy at row $r, column $c has no shield to tie to"
            }
            if {!$inner && $letter ne $dummy} {
                error "group $letter: a unit at row $r, column $c sits in the dummy ring"
            }
            dict lappend tally $letter [list $r $c]
        }
    }

    # Check each group's count, and its centroid where the array is matched
    set centre_r [expr {($rows - 1) / 2.0}]
    set centre_c [expr {($columns - 1) / 2.0}]
    dict for {group count} $groups {
        set places [expr {[dict exists $tally $group] ? [dict get $tally $group] : {}}]
        if {[llength $places] != $count} {
            error "group $group: [llength $places] units in the map, $count asked"
        }
        if {!$ring} {
            continue
        }
        set sum_r 0.0
        set sum_c 0.0
        foreach place $places {
            lassign $place r c
            set sum_r [expr {$sum_r + $r}]
            set sum_c [expr {$sum_c + $c}]
        }
        set off_r [expr {$sum_r / $count - $centre_r}]
        set off_c [expr {$sum_c / $count - $centre_c}]
        if {abs($off_r) > 0.5 + 1e-9 || abs($off_c) > 0.5 + 1e-9} {
            error [format "group %s: centroid is %.3g pitches across and %.3g up from the array's centre, more than half a pitch" \
                $group $off_c $off_r]
        }
    }
    return $grid
}

proc ::rechold::cap_array::check_unit {params} {
    variable unit_min
    variable unit_max
    variable spacing_min
    foreach key {w l} {
        set value [::rechold::require_number $params $key]
        if {$value < $unit_min - 1e-9 || $value > $unit_max + 1e-9} {
            error "$key: $value um is outside the kit unit's $unit_min to $unit_max um"
        }
        if {abs($value * 200 - round($value * 200)) > 1e-6} {
            error "$key: $value um is off the 5 nm grid"
        }
    }
    set spacing [::rechold::require_number $params spacing]
    if {$spacing < $spacing_min - 1e-9} {
        error "spacing: $spacing um between units is under the $spacing_min um that separate bottom plates need (capm.11)"
    }
    if {abs($spacing * 200 - round($spacing * 200)) > 1e-6} {
        error "spacing: $spacing um is off the 5 nm grid"
    }
    ::rechold::require_choice $params shield {met1 met2 none}
    set track [::rechold::require_number $params track_width]
    if {$track < 0.4 - 1e-9} {
        error "track_width: $track um is under the 0.4 um that a via3 on metal3 needs"
    }
}

proc ::rechold::cap_array::plan {cell params} {
    variable defaults
    variable kit
    set params [::rechold::merge_params cap_array $defaults $params]
    ::rechold::require_name [dict create cell $cell] cell
    check_unit $params
    set grid [check_map $params]
    set dummy [dict get $params dummy]

    # Name each group's plates, top plate first
    set ports {}
    set nets [dict create $dummy [list SHIELD SHIELD]]
    foreach group [dict keys [dict get $params groups]] {
        lappend ports TOP$group BOT$group
        dict set nets $group [list TOP$group BOT$group]
    }
    if {[dict get $params shield] ne "none"} {
        lappend ports SHIELD
    }

    # List the units, bottom row first
    set units {}
    set r 0
    foreach line $grid {
        set c 0
        foreach letter $line {
            lassign [dict get $nets $letter] top bottom
            lappend units [dict create row $r column $c group $letter top $top bottom $bottom \
                dummy [expr {$letter eq $dummy}]]
            incr c
        }
        incr r
    }
    return [dict create cell $cell primitive cap_array params $params ports $ports \
        kit $kit units $units unit_ff [unit_ff [dict get $params w] [dict get $params l]]]
}

# Return the subcircuit lines of the units, one kit device each
proc ::rechold::cap_array::device_lines {plan} {
    set params [dict get $plan params]
    set lines {}
    set count 0
    foreach unit [dict get $plan units] {
        incr count
        set prefix [expr {[dict get $unit dummy] ? "XCD" : "XC"}]
        lappend lines [format "%s%d %s %s %s w=%s l=%s" $prefix $count \
            [dict get $unit top] [dict get $unit bottom] [dict get $plan kit] \
            [dict get $params w] [dict get $params l]]
    }
    return $lines
}
