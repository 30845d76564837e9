# Kit device table

namespace eval ::rechold {
    # Length and finger-width limits come from the kit's model bins.
    variable devices {
        nfet_01v8     {kit sky130_fd_pr__nfet_01v8     polarity n lmin 0.15 lmax 20 wmin 0.42 wmax 100}
        nfet_01v8_lvt {kit sky130_fd_pr__nfet_01v8_lvt polarity n lmin 0.15 lmax 20 wmin 0.42 wmax 100}
        pfet_01v8     {kit sky130_fd_pr__pfet_01v8     polarity p lmin 0.15 lmax 20 wmin 0.42 wmax 100}
        pfet_01v8_lvt {kit sky130_fd_pr__pfet_01v8_lvt polarity p lmin 0.35 lmax 20 wmin 0.42 wmax 100}
    }

    # The kit's generator draws every source and drain stripe 0.29 um long, beside a gate or between two
    variable stripe 0.29
}

proc ::rechold::device_info {device {key ""}} {
    variable devices
    if {![dict exists $devices $device]} {
        error "device: unknown device '$device', expected one of [join [dict keys $devices] {, }]"
    }
    set info [dict get $devices $device]
    if {$key eq ""} {
        return $info
    }
    return [dict get $info $key]
}

# Check a finger's width and length against the kit's model bins
proc ::rechold::check_size {device wname w lname l} {
    set info [device_info $device]
    set wmin [dict get $info wmin]
    set wmax [dict get $info wmax]
    set lmin [dict get $info lmin]
    set lmax [dict get $info lmax]
    if {$w < $wmin - 1e-9 || $w > $wmax + 1e-9} {
        error "$wname: $w um is outside $wmin to $wmax um for $device"
    }
    if {$l < $lmin - 1e-9 || $l > $lmax + 1e-9} {
        error "$lname: $l um has no model for $device, which takes $lmin to $lmax um"
    }
    foreach {name value} [list $wname $w $lname $l] {
        if {abs($value * 200 - round($value * 200)) > 1e-6} {
            error "$name: $value um is off the 5 nm grid"
        }
    }
}

# Keep every finger's middle within the 15 um latch-up distance of the ring or a strip
proc ::rechold::check_latchup {wname w} {
    if {$w > 20 + 1e-9} {
        error "$wname: fingers over 20 um put the middle of a row beyond the latch-up tap distance, not $w um"
    }
}
