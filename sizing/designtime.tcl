# Design-time margins and settling

namespace eval ::designtime {
    # Figures taken from each bench, in the order of the table
    variable columns {
        {loop phase_margin_deg "margin (deg)" 1}
        {loop loop_ugf_mhz "crossover (MHz)" 0}
        {loop cm_phase_margin_deg "CM margin (deg)" 1}
        {ota_ac ugf_mhz "OTA unity gain (MHz)" 0}
        {ota_ac dc_gain_db "OTA gain (dB)" 1}
        {ota_settle settle_ns "settling (ns)" 2}
    }
}

# Read the figure lines that signoff sim prints, "BENCH CORNER: name=value, ...", as bench, corner and name
proc ::designtime::read_run {path} {
    if {![file readable $path]} {
        error "no readable run at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set figures {}
    foreach line $lines {
        if {![regexp {^(loop|ota_ac|ota_settle) (\S+): (.*)$} $line -> bench corner rest]} {
            continue
        }
        foreach pair [split $rest ,] {
            set pair [string trim $pair]
            if {![regexp {^(\w+)=(\S+)$} $pair -> name value]
                    || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "figure '$pair' of $bench at $corner in $path is not a name and a number"
            }
            dict set figures $bench $corner $name $value
        }
    }
    if {![dict size $figures]} {
        error "no loop, ota_ac or ota_settle figures in $path"
    }
    return $figures
}

# Return one figure, failing with where it is missing
proc ::designtime::figure {figures label bench corner name} {
    if {![dict exists $figures $bench $corner $name]} {
        error "the $label run has no $bench $name at $corner"
    }
    return [dict get $figures $bench $corner $name]
}

# Return the corners of a run in the order of the specification
proc ::designtime::corners {figures} {
    set order {tt ss_cold ss_hot ff_cold ff_hot}
    set found [dict keys [dict get $figures loop]]
    set corners [lmap corner $order {expr {$corner in $found ? $corner : [continue]}}]
    foreach corner $found {
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }
    return $corners
}

# Pick the least or the greatest of a figure over the corners, as corner and value
proc ::designtime::extreme {figures label bench name corners sense} {
    set pick ""
    foreach corner $corners {
        set value [figure $figures $label $bench $corner $name]
        if {$pick eq "" || ($sense eq "least" && $value < [lindex $pick 1])
                || ($sense eq "greatest" && $value > [lindex $pick 1])} {
            set pick [list $corner $value]
        }
    }
    return $pick
}

proc ::designtime::least {figures label bench name corners} {
    return [extreme $figures $label $bench $name $corners least]
}

proc ::designtime::greatest {figures label bench name corners} {
    return [extreme $figures $label $bench $name $corners greatest]
}

# Build the side-by-side table of both runs, with the least margin and the longest settling of each
proc ::designtime::report {schematic extracted} {
    variable columns
    set corners [corners $schematic]
    if {[corners $extracted] ne $corners} {
        error "the runs hold different corners, [join $corners {, }] against [join [corners $extracted] {, }]"
    }
    set header {Corner Netlist}
    foreach column $columns {
        lappend header [lindex $column 2]
    }
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach corner $corners {
        foreach label {schematic extracted} run [list $schematic $extracted] {
            set row [list $corner $label]
            foreach column $columns {
                lassign $column bench name title digits
                lappend row [format %.${digits}f [figure $run $label $bench $corner $name]]
            }
            lappend lines "| [join $row { | }] |"
        }
    }
    lappend lines ""
    foreach label {schematic extracted} run [list $schematic $extracted] {
        lassign [least $run $label loop phase_margin_deg $corners] corner value
        lappend lines [format "Least margin with the %s cells: %.1f deg at %s." $label $value $corner]
        lassign [greatest $run $label ota_settle settle_ns $corners] corner value
        lappend lines [format "Longest settling with the %s cells: %.2f ns at %s." $label $value $corner]
    }
    return [join $lines \n]
}

proc ::designtime::main {schematic_path extracted_path} {
    puts "designtime: reading $schematic_path and $extracted_path"
    puts [report [read_run $schematic_path] [read_run $extracted_path]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh sizing/designtime.tcl SCHEMATIC_RUN EXTRACTED_RUN"
        exit 1
    }
    if {[catch {::designtime::main {*}$argv} message]} {
        puts stderr "designtime: $message"
        exit 1
    }
}
