# OTA operating point post step

namespace eval ::ota_op {
    # Devices that carry under this much are switches, clamps or dummies, and have no saturation to keep
    variable idle_current 1e-9
    # The cascode gate references are stacks of short devices, all but the top one in triode by design
    variable stack_pattern {^m\.xdut\.x[np][0-9]+\.}
    variable pair_pattern {^m\.xdut\.xpair\.}
    variable boltzmann 1.380649e-23
}

# Read one ngspice device table written by "show m : KEY ...", as rows of the name and each key's value
proc ::ota_op::read_table {path {keys {vds vdsat id}}} {
    if {![file readable $path]} {
        error "no readable device table at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set devices {}
    set names {}
    set columns {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set key [lindex $words 0]
        switch -- $key {
            device {
                if {[llength $names]} {
                    error "device block of [lindex $names 0] in $path ends before its rows of $keys"
                }
                set names [lrange $words 1 end]
                set columns {}
            }
            model - BSIM4v5: - BSIM4: {
            }
            default {
                if {$key ni $keys} {
                    if {[string match Note* $key]} {
                        continue
                    }
                    error "line '$line' in $path is not part of a device table"
                }
                set values [lrange $words 1 end]
                if {[llength $values] != [llength $names]} {
                    error "line '$line' in $path does not match its device line"
                }
                foreach value $values {
                    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                        error "value '$value' in $path is not a finite number"
                    }
                }
                dict set columns $key $values
                if {[dict size $columns] == [llength $keys]} {
                    foreach name $names index [lsearch -all $names *] {
                        set row [list $name]
                        foreach column $keys {
                            lappend row [lindex [dict get $columns $column] $index]
                        }
                        lappend devices $row
                    }
                    set names {}
                    set columns {}
                }
            }
        }
    }

    # Stop on a block cut short, which would otherwise drop its devices unread
    if {[llength $names]} {
        error "device block of [lindex $names 0] in $path ends before its rows of $keys"
    }
    if {![llength $devices]} {
        error "no device in $path"
    }
    return $devices
}

# Return the least saturation margin of a table in mV, with the device that has it
proc ::ota_op::least_margin {devices} {
    variable idle_current
    variable stack_pattern
    set least ""
    foreach device $devices {
        lassign $device name vds vdsat id
        if {abs($id) < $idle_current || [regexp $stack_pattern $name]} {
            continue
        }
        # Take Vds by its size, because an extracted device may name its drain and source the other way
        set margin [expr {(abs($vds) - $vdsat) * 1000.0}]
        if {$least eq "" || $margin < [lindex $least 1]} {
            set least [list $name $margin]
        }
    }
    if {$least eq ""} {
        error "no biased device in the table"
    }
    return $least
}

# Return the noise factor, the input-referred density against one input device's 4kT/gm
proc ::ota_op::noise_factor {gm_path noise_path} {
    variable pair_pattern
    variable boltzmann
    set pair 0.0
    set count 0
    foreach device [read_table $gm_path gm] {
        lassign $device name gm
        if {[regexp $pair_pattern $name]} {
            set pair [expr {$pair + $gm}]
            incr count
        }
    }
    if {!$count || $pair <= 0} {
        error "no input pair device in $gm_path"
    }
    set record [read_record $noise_path {input_density temperature}]
    set kelvin [expr {[dict get $record temperature] + 273.15}]
    if {[dict get $record input_density] <= 0 || $kelvin <= 0} {
        error "noise record $noise_path holds a density or temperature out of range"
    }

    # Half the pair's gm is one side's, and the differential input sees both sides' noise
    return [expr {[dict get $record input_density] ** 2 * ($pair / 2.0) / (8.0 * $boltzmann * $kelvin)}]
}

# Read named values, one "name value" a line
proc ::ota_op::read_record {path names} {
    if {![file readable $path]} {
        error "no readable record at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set record {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "line '$line' in $path is not a name and a value"
        }
        dict set record [lindex $line 0] [lindex $line 1]
    }
    foreach name $names {
        if {![dict exists $record $name]} {
            error "record $path has no $name"
        }
    }
    return $record
}

proc ::ota_op::main {folder} {
    set points {mid high low}
    set modes [read_record [file join $folder cm.txt] $points]
    set worst ""
    set cm_error ""
    foreach point $points {
        lassign [least_margin [read_table [file join $folder sat_$point.txt]]] name margin
        puts [format "ota_op: at the %s output the least margin is %.1f mV, in %s" $point $margin $name]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
        set error_mv [expr {abs([dict get $modes $point])}]
        if {$cm_error eq "" || $error_mv > $cm_error} {
            set cm_error $error_mv
        }
    }
    puts [format "noise_factor = %.3f" [noise_factor [file join $folder gm_mid.txt] [file join $folder noise.txt]]]
    puts [format "min_sat_margin_mv = %.2f" $worst]
    puts [format "cm_error_mv = %.3f" $cm_error]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "ota_op: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {::ota_op::main $env(SIGNOFF_DIR)} message]} {
        puts stderr "ota_op: $message"
        exit 1
    }
}
