# Rechold layout primitives

package provide rechold 0.1

namespace eval ::rechold {
    variable libdir [file dirname [file normalize [info script]]]
}

# Load the parts that run in plain tclsh
foreach part {devices params spice guard_ring diff_pair cascode_mirror cap_array shielded_route transmission_gate bootstrap_switch assembly} {
    source [file join $::rechold::libdir $part.tcl]
}

# Load the drawing parts only inside Magic
if {[info commands ::magic::gencell] ne ""} {
    foreach part {draw row plates switches tiers build} {
        source [file join $::rechold::libdir $part.tcl]
    }
}
