# Guard ring primitive

namespace eval ::rechold::guard_ring {
    # A ring drawn as a cell of its own encloses one probe device, so that LVS can see the ring tap its bulk.
    variable defaults {
        type required
        device required
        w required
        l required
        ring_width 0.34
        pitch 0.38
    }
}

# Check a ring's own parameters
proc ::rechold::guard_ring::check_ring {params} {
    ::rechold::require_choice $params type {ptap nwell}
    set ring_width [::rechold::require_number $params ring_width]
    if {$ring_width < 0.29} {
        error "ring_width: $ring_width um is under the 0.29 um that a contacted tap needs"
    }
    set pitch [::rechold::require_number $params pitch]
    if {$pitch < 0.36} {
        error "pitch: $pitch um is under the 0.36 um that contact spacing allows"
    }
}

proc ::rechold::guard_ring::plan {cell params} {
    variable defaults
    set params [::rechold::merge_params guard_ring $defaults $params]
    ::rechold::require_name [dict create cell $cell] cell
    check_ring $params
    set device [dict get $params device]
    set polarity [::rechold::device_info $device polarity]
    set type [dict get $params type]
    if {($polarity eq "n") != ($type eq "ptap")} {
        error "type: a $type ring can't tap the bulk of $device"
    }
    set w [::rechold::require_number $params w 0]
    set l [::rechold::require_number $params l 0]
    ::rechold::check_size $device w $w l $l
    ::rechold::check_latchup w $w
    set probe [::rechold::make_slot $params $device $w $l 1 G S D]
    return [dict create cell $cell primitive guard_ring params $params \
        ports {D G S B} bulk B rails {} rows [list [dict create gate top slots [list $probe]]] \
        guard [dict create type $type width [dict get $params ring_width] \
            pitch [dict get $params pitch] net B]]
}
