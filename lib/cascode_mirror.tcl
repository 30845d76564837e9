# Cascode mirror primitive

namespace eval ::rechold::cascode_mirror {
    variable defaults {
        device required
        w required
        l required
        cascode_device ""
        cascode_w ""
        cascode_l ""
        unit_fingers 1
        input_units 1
        ratio required
        outputs 1
        cascode_gates shared
        mirror_gates shared
        inner_ports 0
        inner_stripes outer
        inner_width ""
        dummies 1
        guard auto
        ring_width 0.34
        pitch 0.38
        rail_width 2.5
    }
}

# Spread unit labels so that each group's centroid sits near the middle
proc ::rechold::interleave {labels counts} {
    set halves {}
    set middle {}
    foreach label $labels count $counts {
        lappend halves [expr {$count / 2}]
        if {$count % 2} {
            lappend middle $label
        }
    }
    set total [tcl::mathop::+ {*}$halves]
    set placed [lrepeat [llength $labels] 0]
    set left {}
    for {set position 1} {$position <= $total} {incr position} {
        set best -1
        set best_lag -1e9
        foreach count $halves done $placed index [lsearch -all $labels *] {
            if {$done >= $count} {
                continue
            }
            set lag [expr {double($count) * $position / $total - $done}]
            if {$lag > $best_lag + 1e-9} {
                set best $index
                set best_lag $lag
            }
        }
        lappend left [lindex $labels $best]
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    return [concat $left $middle [lreverse $left]]
}

proc ::rechold::cascode_mirror::plan {cell params} {
    variable defaults
    set params [::rechold::merge_params cascode_mirror $defaults $params]
    ::rechold::require_name [dict create cell $cell] cell
    set unit [::rechold::check_fingers $params]
    set device [dict get $params device]
    foreach {key base} {cascode_device device cascode_w w cascode_l l} {
        if {[dict get $params $key] eq ""} {
            dict set params $key [dict get $params $base]
        }
    }
    set cascode [dict get $params cascode_device]
    ::rechold::device_info $cascode
    if {[::rechold::device_info $cascode polarity] ne [::rechold::device_info $device polarity]} {
        error "cascode_device: $cascode and $device are of opposite polarity"
    }
    set cw [::rechold::require_number $params cascode_w 0]
    set cl [::rechold::require_number $params cascode_l 0]
    ::rechold::check_size $cascode cascode_w $cw cascode_l $cl
    ::rechold::check_latchup cascode_w $cw
    if {$unit > 1 && $cl < 0.26} {
        error "unit_fingers: fingers shorter than 0.26 um are drawn one to a device, not $unit"
    }
    set input [::rechold::require_count $params input_units 1 64]
    set ratio [::rechold::require_count $params ratio 1 64]
    set outputs [::rechold::require_count $params outputs 1 8]
    set split [expr {[::rechold::require_choice $params cascode_gates {shared split}] eq "split"}]
    set inner_ports [::rechold::require_choice $params inner_ports {0 1}]
    set own_gate [expr {[::rechold::require_choice $params mirror_gates {shared split}] eq "split"}]
    set shared [expr {[::rechold::require_choice $params inner_stripes {outer shared}] eq "shared"}]
    if {$shared && $unit % 2} {
        error "inner_stripes: shared needs an even unit_fingers, so that both end stripes carry the drain, not $unit"
    }
    set rails [::rechold::source_rail $params]
    if {[dict get $params inner_width] ne ""} {
        if {!$inner_ports} {
            error "inner_width: the inner nodes have tracks of their own only with inner_ports 1"
        }
        set width [::rechold::rail_width $params inner_width]
        for {set k 0} {$k <= $outputs} {incr k} {
            dict set rails X$k $width
        }
    }
    set guard [::rechold::choose_guard $params]

    # Interleave the input and output units
    set labels I
    set counts $input
    for {set k 1} {$k <= $outputs} {incr k} {
        lappend labels $k
        lappend counts [expr {$ratio * $input}]
    }
    set sequence [::rechold::interleave $labels $counts]

    set w [dict get $params w]
    set l [dict get $params l]
    # Give each unit column its own inner node, numbered within its branch, so that every unit sees the same strap.
    # Inner nodes that are ports join into one net a branch instead, with tracks like any other net.
    set mirror {}
    set upper {}
    set locals {}
    set seen {}
    foreach label $sequence {
        dict incr seen $label
        set branch [expr {$label eq "I" ? 0 : $label}]
        set drain [expr {$label eq "I" ? "IN" : "OUT$label"}]
        set gate [expr {$split ? "CASC$branch" : "CASC"}]
        if {$inner_ports} {
            set inner X$branch
        } else {
            set inner X${branch}_[dict get $seen $label]
            lappend locals $inner
        }
        set mirror_gate [expr {$own_gate && $label ne "I" ? "G" : "IN"}]
        lappend mirror [::rechold::make_slot $params $device $w $l $unit $mirror_gate S $inner]
        lappend upper [::rechold::make_slot $params $cascode $cw $cl $unit $gate $inner $drain 0 \
            [expr {$shared ? "odd" : "even"}]]
    }
    set rows [list \
        [::rechold::dummy_row $params $device $w $l bottom $mirror B] \
        [::rechold::dummy_row $params $cascode $cw $cl top $upper B]]

    # List the ports by branch
    set ports IN
    if {$own_gate} {
        lappend ports G
    }
    for {set k 1} {$k <= $outputs} {incr k} {
        lappend ports OUT$k
    }
    if {$inner_ports} {
        for {set k 0} {$k <= $outputs} {incr k} {
            lappend ports X$k
        }
    }
    if {$split} {
        for {set k 0} {$k <= $outputs} {incr k} {
            lappend ports CASC$k
        }
    } else {
        lappend ports CASC
    }
    lappend ports S B
    return [dict create cell $cell primitive cascode_mirror params $params \
        ports $ports bulk B rows $rows rails $rails locals $locals \
        guard [dict create type $guard width [dict get $params ring_width] \
            pitch [dict get $params pitch] net B]]
}
