# Reduced against full extraction

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches loop_figures.tcl]
source [file join $here .. benches ota_startup.tcl]

namespace eval ::compare {
    # Compare the loop gain over this band, where the crossover and the poles beyond it lie
    variable low 200e6
    variable high 300e6

    variable loop_cases {dm_mid dm_high dm_low cm_mid cm_high cm_low cm_sample dm_gate}
    variable hold_cases {cm_high cm_low}
}

# Read a loop record as {frequency gain_db phase_deg} with the phase unwrapped
proc ::compare::loop_points {path} {
    set points {}
    set previous ""
    foreach point [::loop::tian [::loop::read_record $path {vv iv vi ii}]] {
        lassign $point frequency real imaginary
        set phase [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            set phase [expr {$phase + 360.0 * round(($previous - $phase) / 360.0)}]
        }
        set previous $phase
        lappend points [list $frequency [expr {20.0 * log10(max(hypot($real, $imaginary), 1e-300))}] $phase]
    }
    return $points
}

# Return the largest gain and phase differences over the band and the margin of each record
proc ::compare::loop_case {full_path reduced_path} {
    variable low
    variable high
    set full [loop_points $full_path]
    set reduced [loop_points $reduced_path]
    if {[llength $full] != [llength $reduced]} {
        error "$reduced_path has [llength $reduced] points against [llength $full] in $full_path"
    }
    set gain 0.0
    set phase 0.0
    set count 0
    foreach a $full b $reduced {
        lassign $a frequency gain_a phase_a
        lassign $b frequency_b gain_b phase_b
        if {abs($frequency - $frequency_b) > 1e-6 * $frequency} {
            error "$reduced_path has $frequency_b Hz where $full_path has $frequency Hz"
        }
        if {$frequency < $low || $frequency > $high} {
            continue
        }
        incr count
        set gain [expr {max($gain, abs($gain_a - $gain_b))}]
        set phase [expr {max($phase, abs($phase_a - $phase_b))}]
    }
    if {!$count} {
        error "$full_path has no point from [expr {$low / 1e6}] to [expr {$high / 1e6}] MHz"
    }
    set margins {}
    foreach path [list $full_path $reduced_path] {
        set assessment [::loop::assess [::loop::tian [::loop::read_record $path {vv iv vi ii}]]]
        if {[dict get $assessment state] ne "crossed"} {
            error "$path has no crossover"
        }
        lappend margins [dict get $assessment margin]
    }
    return [list $gain $phase {*}$margins]
}

# Return the CM error at the end of each hold phase in both records and their largest difference
proc ::compare::hold_case {full_path reduced_path} {
    set strobes {}
    foreach path [list $full_path $reduced_path] {
        lappend strobes [::ota_startup::strobe [::ota_startup::read_record $path] $path]
    }
    lassign $strobes full reduced
    if {[llength $full] != [llength $reduced]} {
        error "$reduced_path has [llength $reduced] hold phases against [llength $full] in $full_path"
    }
    set worst 0.0
    set at ""
    foreach a $full b $reduced {
        set difference [expr {abs([lindex $a 1] - [lindex $b 1])}]
        if {$at eq "" || $difference > $worst} {
            set worst $difference
            set at [lindex $a 0]
        }
    }
    return [list $worst $at [llength $full]]
}

# Compare every case of two run folders of one bench
proc ::compare::main {kind full reduced} {
    variable loop_cases
    variable hold_cases
    variable low
    variable high
    switch -- $kind {
        loop {
            set gain 0.0
            set phase 0.0
            foreach case $loop_cases {
                lassign [loop_case [file join $full $case.txt] [file join $reduced $case.txt]] \
                    case_gain case_phase full_margin reduced_margin
                puts [format "compare: %-9s %.3f dB and %.2f deg at most from %g to %g MHz,\
                    margin %.2f deg full, %.2f deg reduced" \
                    $case $case_gain $case_phase [expr {$low / 1e6}] [expr {$high / 1e6}] $full_margin $reduced_margin]
                set gain [expr {max($gain, $case_gain)}]
                set phase [expr {max($phase, $case_phase)}]
            }
            puts [format "compare: loop gain within %.3f dB and %.2f deg over every case" $gain $phase]
        }
        hold {
            set worst 0.0
            foreach case $hold_cases {
                lassign [hold_case [file join $full $case.txt] [file join $reduced $case.txt]] difference at count
                puts [format "compare: %-7s output CM within %.3f mV over %d hold phases, largest at %.1f ns" \
                    $case [expr {$difference * 1e3}] $count [expr {$at * 1e9}]]
                set worst [expr {max($worst, $difference)}]
            }
            puts [format "compare: output CM at the end of each hold within %.3f mV" [expr {$worst * 1e3}]]
        }
        default {
            error "unknown comparison $kind, not loop or hold"
        }
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "compare.tcl"} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh reduce/compare.tcl loop|hold FULL_FOLDER REDUCED_FOLDER"
        exit 2
    }
    if {[catch {::compare::main {*}$::argv} message]} {
        puts stderr "compare: $message"
        exit 1
    }
}
