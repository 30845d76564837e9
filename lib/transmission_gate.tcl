# Transmission gate primitive

namespace eval ::rechold::transmission_gate {
    variable defaults {
        form gate
        n_device nfet_01v8_lvt
        n_w required
        n_l 0.15
        n_fingers required
        p_device pfet_01v8_lvt
        p_w 0
        p_l 0.35
        p_fingers 0
        dummies 1
        ring_width 0.34
        pitch 0.38
        rail_width 1.0
    }
}

# Return one half's plan: a switch row between dummies, in its own ring
proc ::rechold::transmission_gate::half {params side gate bulk ring} {
    set device [dict get $params ${side}_device]
    set polarity [::rechold::device_info $device polarity]
    if {$polarity ne $side} {
        set kind [expr {$side eq "n" ? "an n-channel" : "a p-channel"}]
        error "${side}_device: $device is not $kind device"
    }
    set w [::rechold::require_number $params ${side}_w 0]
    set l [::rechold::require_number $params ${side}_l 0]
    ::rechold::check_size $device ${side}_w $w ${side}_l $l
    ::rechold::check_latchup ${side}_w $w
    set fingers [::rechold::require_count $params ${side}_fingers 1 64]

    # Draw fingers under 0.26 um one to a device, and longer ones as one device
    set slots {}
    if {$l < 0.26} {
        for {set i 0} {$i < $fingers} {incr i} {
            lappend slots [::rechold::make_slot $params $device $w $l 1 $gate A B]
        }
    } else {
        lappend slots [::rechold::make_slot $params $device $w $l $fingers $gate A B]
    }
    set rail [::rechold::require_number $params rail_width 0.36]
    set row [::rechold::dummy_row $params $device $w $l top $slots $bulk]
    return [dict create cell half_$side primitive transmission_gate params $params ports {} bulk $bulk \
        rows [list $row] rails [dict create A $rail B $rail] \
        guard [dict create type $ring width [dict get $params ring_width] \
            pitch [dict get $params pitch] net $bulk]]
}

proc ::rechold::transmission_gate::plan {cell params} {
    variable defaults
    set params [::rechold::merge_params transmission_gate $defaults $params]
    ::rechold::require_name [dict create cell $cell] cell
    set form [::rechold::require_choice $params form {gate nfet}]
    ::rechold::require_count $params dummies 1 4
    ::rechold::guard_ring::check_ring [dict create type ptap \
        ring_width [dict get $params ring_width] pitch [dict get $params pitch]]
    set halves [list [half $params n CLK VSS ptap]]
    set ports {A B CLK VSS}
    if {$form eq "gate"} {
        lappend halves [half $params p CLKB VDD nwell]
        set ports {A B CLK CLKB VDD VSS}
    } elseif {[dict get $params p_fingers] != 0} {
        error "p_fingers: the nfet form has no pfet, not [dict get $params p_fingers] fingers"
    }
    return [dict create cell $cell primitive transmission_gate params $params ports $ports halves $halves]
}

# Return the subcircuit lines of both halves, numbered through
proc ::rechold::transmission_gate::device_lines {plan} {
    set lines {}
    foreach half [dict get $plan halves] {
        lappend lines {*}[::rechold::mos_lines $half [llength $lines]]
    }
    return $lines
}
