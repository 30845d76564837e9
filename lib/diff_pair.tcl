# Matched pair primitive

namespace eval ::rechold::diff_pair {
    variable defaults {
        device required
        w required
        l required
        fingers required
        unit_fingers 1
        pattern ABBA
        dummies 1
        guard auto
        ring_width 0.34
        pitch 0.38
        rail_width 2.5
    }
}

# Check the parameters shared with the mirror
proc ::rechold::check_fingers {params} {
    set device [dict get $params device]
    ::rechold::device_info $device
    set unit [::rechold::require_count $params unit_fingers 1 32]
    set l [::rechold::require_number $params l 0]
    set w [::rechold::require_number $params w 0]
    ::rechold::check_size $device w $w l $l
    ::rechold::check_latchup w $w
    if {$unit > 1 && $l < 0.26} {
        error "unit_fingers: fingers shorter than 0.26 um are drawn one to a device, not $unit"
    }
    ::rechold::require_count $params dummies 1 4
    return $unit
}

# Pick the ring that taps the devices' bulk
proc ::rechold::choose_guard {params} {
    set polarity [::rechold::device_info [dict get $params device] polarity]
    set guard [::rechold::require_choice $params guard {auto ptap nwell none}]
    if {$guard eq "auto"} {
        set guard [expr {$polarity eq "n" ? "ptap" : "nwell"}]
    }
    if {$polarity eq "p" && $guard ne "nwell"} {
        error "guard: a pfet group needs an nwell ring to tap its bulk, not $guard"
    }
    if {$polarity eq "n" && $guard eq "nwell"} {
        error "guard: an nwell ring can't tap the bulk of an nfet group"
    }
    if {$guard ne "none"} {
        ::rechold::guard_ring::check_ring [dict create type $guard \
            ring_width [dict get $params ring_width] pitch [dict get $params pitch]]
    }
    return $guard
}

# Widen the source track, which carries the group's whole current
proc ::rechold::source_rail {params} {
    return [dict create S [rail_width $params rail_width]]
}

proc ::rechold::rail_width {params key} {
    set width [::rechold::require_number $params $key]
    if {$width < 0.36} {
        error "$key: $width um is under the 0.36 um of a plain track"
    }
    if {abs($width * 100 - round($width * 100)) > 1e-6} {
        error "$key: $width um is off the 10 nm grid"
    }
    return $width
}

# Make a row slot; sources odd puts the source on the odd stripes, which lie between gates in a device of even fingers
proc ::rechold::make_slot {params device w l nf gate source drain {dummy 0} {sources even}} {
    return [dict create device $device w $w l $l nf $nf gate $gate source $source \
        drain $drain dummy $dummy sources $sources]
}

# Wrap a row of units with its dummies
proc ::rechold::dummy_row {params device w l side units bulk} {
    set dummy [make_slot $params $device $w $l 1 $bulk $bulk $bulk 1]
    set slots {}
    for {set i 0} {$i < [dict get $params dummies]} {incr i} {
        lappend slots $dummy
    }
    lappend slots {*}$units
    for {set i 0} {$i < [dict get $params dummies]} {incr i} {
        lappend slots $dummy
    }
    return [dict create gate $side slots $slots]
}

proc ::rechold::diff_pair::plan {cell params} {
    variable defaults
    set params [::rechold::merge_params diff_pair $defaults $params]
    ::rechold::require_name [dict create cell $cell] cell
    set unit [::rechold::check_fingers $params]
    set fingers [::rechold::require_count $params fingers 1 256]
    set pattern [::rechold::require_choice $params pattern {ABBA ABAB cross}]
    if {$fingers % $unit != 0} {
        error "fingers: $fingers is not a multiple of unit_fingers $unit"
    }
    set units [expr {$fingers / $unit}]
    if {$pattern in {ABBA cross} && $units % 2 != 0} {
        error "fingers: $pattern needs an even number of units a side, and $fingers fingers make $units"
    }
    set guard [::rechold::choose_guard $params]

    # Lay out the unit sequence of each row
    switch $pattern {
        ABBA {set sequences [list [lrepeat [expr {$units / 2}] A B B A]]}
        ABAB {set sequences [list [lrepeat $units A B]]}
        cross {
            set half [expr {$units / 2}]
            set sequences [list [lrepeat $half A B] [lrepeat $half B A]]
        }
    }

    set device [dict get $params device]
    set w [dict get $params w]
    set l [dict get $params l]
    set rows {}
    foreach sequence $sequences {
        set slots {}
        foreach side [concat {*}$sequence] {
            lappend slots [::rechold::make_slot $params $device $w $l $unit G$side S D$side]
        }
        lappend rows [::rechold::dummy_row $params $device $w $l top $slots B]
    }
    return [dict create cell $cell primitive diff_pair params $params \
        ports {DA DB GA GB S B} bulk B rows $rows rails [::rechold::source_rail $params] \
        guard [dict create type $guard width [dict get $params ring_width] \
            pitch [dict get $params pitch] net B]]
}
