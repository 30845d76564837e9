# Bench figure helpers

namespace eval ::figures {}

# Read every "name = number" line of a run log
proc ::figures::read_log {path} {
    if {![file readable $path]} {
        error "no readable run record at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

# Return the named figures as numbers, failing on a missing or garbled one
proc ::figures::take {values names} {
    set numbers {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "figure $name is missing from the run record"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "figure $name reads '$value', not a number"
        }
        lappend numbers $value
    }
    return $numbers
}

# Worst ratio error of a mirror's outputs against ratio times the input, in percent
proc ::figures::ratio_error_pct {input outputs ratio} {
    if {$ratio <= 0} {
        error "mirror ratio $ratio is not positive"
    }
    set expected [expr {abs($input) * $ratio}]

    # Report a dead input as a failing figure, not a crash
    if {$expected < 1e-15} {
        return 1e6
    }
    set worst 0.0
    foreach output $outputs {
        set error [expr {100.0 * abs(abs($output) - $expected) / $expected}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# Read one parameter from a cell script
proc ::figures::cell_param {cell key} {
    set script [file join cells $cell.tcl]
    if {![file readable $script]} {
        error "no cell script $script"
    }
    set interp [interp create -safe]
    set channel [open $script r]
    set text [read $channel]
    close $channel
    $interp eval $text
    set params [$interp eval {set params}]
    interp delete $interp
    if {![dict exists $params $key]} {
        error "cell $cell has no parameter $key"
    }
    return [dict get $params $key]
}

# Difference of two capacitances over their mean, in percent
proc ::figures::pair_error_pct {a b} {
    set mean [expr {($a + $b) / 2.0}]

    # Report a dead pair as a failing figure, not a crash
    if {$mean <= 0} {
        return 1e6
    }
    return [expr {100.0 * abs($a - $b) / $mean}]
}

# Return the greatest plate parasitic, each plate's whole capacitance less its own part, with its share
proc ::figures::worst_parasitic {totals owns} {
    if {[llength $totals] != [llength $owns] || ![llength $totals]} {
        error "parasitic: [llength $totals] totals for [llength $owns] own parts"
    }
    set worst -1e30
    set share 0.0
    foreach total $totals own $owns {
        set part [expr {$total - $own}]
        if {$part > $worst} {
            set worst $part
            set share [expr {$own > 0 ? 100.0 * $part / $own : 1e6}]
        }
    }
    return [list $worst $share]
}
