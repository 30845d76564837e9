# OTA start-up post step

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::ota_startup {
    # Each sample is read this long before PHI2 falls, late in the hold phase
    variable strobe_lead 0.5e-9
    variable band 0.010
    variable columns {time cm_error v(phi2)}
}

# Read a record written by wrdata as rows of time, CM error and PHI2
proc ::ota_startup::read_record {path} {
    variable columns
    return [::wrdata::read_table $path $columns ordered]
}

# Return the CM error as {time value} at the strobe before each falling edge of PHI2
proc ::ota_startup::strobe {rows path} {
    variable strobe_lead
    set high 0.0
    foreach row $rows {
        set high [expr {max($high, [lindex $row 2])}]
    }
    set threshold [expr {$high / 2.0}]

    # Find the falling edges of PHI2
    set edges {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $previous t0 - p0
        lassign $row t1 - p1
        if {$p0 >= $threshold && $p1 < $threshold} {
            lappend edges [expr {$t0 + ($t1 - $t0) * ($p0 - $threshold) / ($p0 - $p1)}]
        }
        set previous $row
    }

    # Interpolate the CM error at each strobe
    set samples {}
    set index 0
    set count [llength $rows]
    foreach edge $edges {
        set time [expr {$edge - $strobe_lead}]
        if {$time < [lindex $rows 0 0]} {
            continue
        }
        while {$index < $count - 2 && [lindex $rows $index+1 0] < $time} {
            incr index
        }
        lassign [lindex $rows $index] t0 v0
        lassign [lindex $rows $index+1] t1 v1
        set value [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v1}]
        lappend samples [list $time $value]
    }
    if {![llength $samples]} {
        error "no falling edge of PHI2 in $path"
    }
    return $samples
}

# Return the time of the first sample from which every later one lies within the band of the last
proc ::ota_startup::settle_time {samples} {
    variable band
    set final [lindex $samples end 1]
    set settled [lindex $samples 0 0]
    set previous ""
    foreach sample $samples {
        lassign $sample time value
        if {$previous ne "" && abs($previous - $final) > $band} {
            set settled $time
        }
        set previous $value
    }
    return $settled
}

proc ::ota_startup::main {folder} {
    variable band
    set settle {}
    foreach start {high low} rail {top bottom} {
        set path [file join $folder cm_$start.txt]
        set samples [strobe [read_record $path] $path]
        set time [settle_time $samples]
        set final [lindex $samples end 1]
        set step [expr {[llength $samples] > 1 ? $final - [lindex $samples end-1 1] : 0.0}]
        puts [format "ota_startup: from the %s rail, %d hold samples, within %g mV of the last from %.1f ns, last step %.2f mV" \
            $rail [llength $samples] [expr {$band * 1e3}] [expr {$time * 1e9}] [expr {$step * 1e3}]]
        dict set settle $start [expr {$time * 1e9}]
        puts [format "cm_settle_%s_ns = %.1f" $start [expr {$time * 1e9}]]
        puts [format "cm_final_%s_mv = %.2f" $start [expr {$final * 1e3}]]
    }
    puts [format "cm_settle_ns = %.1f" [expr {max([dict get $settle high], [dict get $settle low])}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "ota_startup: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {::ota_startup::main $env(SIGNOFF_DIR)} message]} {
        puts stderr "ota_startup: $message"
        exit 1
    }
}
