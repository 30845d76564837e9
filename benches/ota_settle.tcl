# OTA settling post step

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::ota_settle {
    variable columns {time out v(phi1) v(phi2) gp gn}
    variable threshold 0.9
    variable band 5e-4
    variable check_time 7.0e-9
    variable least_gap 100e-12
    variable open_ratio 100.0

    # S1's on conductance is read this long before PHI1 falls, and the final value over the last stretch
    variable on_lead 0.2e-9
    variable final_span 0.5e-9

    # The output must stay in its band for at least this long before the record ends
    variable least_tail 1e-9
}

# Return the first time after start at which column index crosses level in the given sense
proc ::ota_settle::crossing {rows index level sense start} {
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $index]
        if {$previous ne "" && $time > $start} {
            lassign $previous t0 v0
            if {($sense eq "rise" && $v0 < $level && $value >= $level)
                || ($sense eq "fall" && $v0 > $level && $value <= $level)} {
                return [expr {$t0 + ($level - $v0) * ($time - $t0) / ($value - $v0)}]
            }
        }
        set previous [list $time $value]
    }
    error "column [lindex $::ota_settle::columns $index] never goes through $level ([string map {rise rising fall falling} $sense]) after [format %.3g $start] s"
}

# Return column index at time, by linear interpolation
proc ::ota_settle::value_at {rows index time} {
    set previous ""
    foreach row $rows {
        set t1 [lindex $row 0]
        set v1 [lindex $row $index]
        if {$t1 >= $time} {
            if {$previous eq ""} {
                return $v1
            }
            lassign $previous t0 v0
            return [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v1}]
        }
        set previous [list $t1 $v1]
    }
    error "the record ends at [format %.3g [lindex $rows end 0]] s, before [format %.3g $time] s"
}

# Return the time after start at which column index last falls through limit, between samples
proc ::ota_settle::last_exit {rows index limit start} {
    set last $start
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $index]
        if {$previous ne "" && $time > $start} {
            lassign $previous t0 v0
            if {$v0 > $limit && $value <= $limit} {
                set last [expr {$t0 + ($v0 - $limit) * ($time - $t0) / ($v0 - $value)}]
            } elseif {$value > $limit} {
                set last $time
            }
        }
        set previous [list $time $value]
    }
    return $last
}

# Return a dict of one polarity's figures
proc ::ota_settle::measure {rows} {
    variable threshold
    variable band
    variable check_time
    variable open_ratio
    variable on_lead
    variable final_span
    variable least_tail

    # Find the edges
    set start [lindex $rows 0 0]
    set end [lindex $rows end 0]
    set phi1 [crossing $rows 2 $threshold fall $start]
    set s4 [crossing $rows 3 $threshold rise $phi1]

    # Find when S1 opens on each side
    set open $phi1
    foreach index {4 5} {
        set on [value_at $rows $index [expr {$phi1 - $on_lead}]]
        if {$on <= 0} {
            error "S1's conductance before PHI1 falls is [format %.3g $on] S, so it was never on"
        }
        set open [expr {max($open, [last_exit $rows $index [expr {$on / $open_ratio}] [expr {$phi1 - $on_lead}]])}]
    }

    # Average the end of the hold
    set sum 0.0
    set count 0
    foreach row $rows {
        if {[lindex $row 0] >= $end - $final_span} {
            set sum [expr {$sum + [lindex $row 1]}]
            incr count
        }
    }
    set final [expr {$sum / $count}]
    set initial [value_at $rows 1 $s4]
    set step [expr {$final - $initial}]
    if {abs($step) < 1e-3} {
        error "the output moves [format %.3g $step] V from S4's edge to the end of the hold, so no step was made"
    }

    # Find when the output last leaves the band
    set limit [expr {$band * abs($final)}]
    set distance [lmap row $rows {list [lindex $row 0] [expr {abs([lindex $row 1] - $final)}]}]
    set last [last_exit $distance 1 $limit $s4]
    if {$last > $end - $least_tail} {
        error "the output is still outside its band of [format %.3g $limit] V at [format %.4g [expr {$last * 1e9}]] ns, [format %.3g [expr {($end - $last) * 1e9}]] ns before the record ends, so it never settles"
    }

    # Take the slew rate between 30% and 70% of the step
    set sign [expr {$step > 0 ? 1.0 : -1.0}]
    set signed {}
    foreach row $rows {
        lappend signed [list [lindex $row 0] [expr {$sign * ([lindex $row 1] - $initial)}]]
    }
    set low [crossing $signed 1 [expr {0.3 * abs($step)}] rise $s4]
    set high [crossing $signed 1 [expr {0.7 * abs($step)}] rise $low]
    set slew [expr {0.4 * abs($step) / ($high - $low)}]

    return [dict create settle [expr {$last - $s4}] gap [expr {$s4 - $open}] final $final step $step \
        error [expr {abs([value_at $rows 1 [expr {$s4 + $check_time}]] - $final) / abs($final)}] slew $slew]
}

# Print each polarity's figures and the worse of the two
proc ::ota_settle::main {folder} {
    variable columns
    variable least_gap
    variable check_time
    set figures {}
    foreach polarity {positive negative} {
        set path [file join $folder settle_$polarity.txt]
        set rows [::wrdata::read_table $path $columns ordered]
        if {[catch {measure $rows} result]} {
            error "$path: $result"
        }
        dict set figures $polarity $result
        puts [format "ota_settle: %s step of %.4f V settles in %.3f ns, error %.4f%% at %.1f ns, slew %.3f V/ns, S1 open %.0f ps before S4" \
            $polarity [dict get $result step] [expr {[dict get $result settle] * 1e9}] \
            [expr {[dict get $result error] * 100}] [expr {$check_time * 1e9}] \
            [expr {[dict get $result slew] * 1e-9}] [expr {[dict get $result gap] * 1e12}]]
    }

    # Take the worse polarity of each figure
    set settle 0.0
    set error 0.0
    set slew Inf
    set gap Inf
    dict for {polarity result} $figures {
        set settle [expr {max($settle, [dict get $result settle])}]
        set error [expr {max($error, [dict get $result error])}]
        set slew [expr {min($slew, [dict get $result slew])}]
        set gap [expr {min($gap, [dict get $result gap])}]
    }
    puts [format "gap_ps = %.1f" [expr {$gap * 1e12}]]
    if {$gap < $least_gap} {
        error [format "S1 opens only %.1f ps before S4's gate crosses 0.9 V, under %.0f ps, so the input source still settles the output" \
            [expr {$gap * 1e12}] [expr {$least_gap * 1e12}]]
    }
    puts [format "settle_ns = %.3f" [expr {$settle * 1e9}]]
    puts [format "error_7ns_pct = %.4f" [expr {$error * 100}]]
    puts [format "slew_v_per_ns = %.3f" [expr {$slew * 1e-9}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "ota_settle: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {::ota_settle::main $env(SIGNOFF_DIR)} message]} {
        puts stderr "ota_settle: $message"
        exit 1
    }
}
