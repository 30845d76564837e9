# OTA operating point post step

namespace eval ::ota_op {
    # Devices that carry under this much are switches, clamps or dummies, and have no saturation to keep
    variable idle_current 1e-9

    # The cascode gate references are stacks of short devices, all but the top one in triode by design.
    # A device with its drain or source on a stack's inner net belongs to one, the top one included.
    variable stack_nets {n1 n2 n3 n4 n5 n6 n7 n8 n9 p1 p2 p3 p4 p5 p6 p7}

    # The input pair is every device with its gate on an input and its source on the tail
    variable input_nets {inp inn}
    variable tail_net tail

    # The bench instantiates the OTA as Xdut, and ngspice's show cuts device names to 21 characters
    variable top_cell ota
    variable top_instance xdut
    variable name_width 21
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

# Read the subcircuits of a netlist, lowercased as ngspice reads it, as each one's ports and element lines
proc ::ota_op::read_netlist {path} {
    if {![file readable $path]} {
        error "no readable DUT netlist at $path"
    }
    set channel [open $path r]
    set text [string tolower [read $channel]]
    close $channel

    # Drop comments and join continuation lines
    set statements {}
    foreach line [split $text \n] {
        regsub {(^|\s)[$;].*} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] ne "+"} {
            lappend statements $line
        } elseif {[llength $statements]} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            error "continuation line '$line' in $path follows no other line"
        }
    }

    # Gather each subcircuit's ports and elements
    set cells {}
    set cell ""
    foreach statement $statements {
        regsub -all {\s*=\s*} $statement = statement
        set words [regexp -all -inline {\S+} $statement]
        switch -glob -- [lindex $words 0] {
            .subckt {
                if {$cell ne ""} {
                    error "subcircuit [lindex $words 1] in $path starts inside $cell"
                }
                set cell [lindex $words 1]
                if {[dict exists $cells $cell]} {
                    error "subcircuit $cell is in $path twice"
                }
                set ports [nodes [lrange $words 2 end]]
                set elements {}
            }
            .ends {
                if {$cell eq ""} {
                    error "'$statement' in $path closes no subcircuit"
                }
                dict set cells $cell [dict create ports $ports elements $elements]
                set cell ""
            }
            .* {
            }
            default {
                if {$cell ne ""} {
                    lappend elements $words
                }
            }
        }
    }
    if {$cell ne ""} {
        error "subcircuit $cell in $path has no .ends"
    }
    return $cells
}

# Return the words of a line up to its parameters
proc ::ota_op::nodes {words} {
    set nodes {}
    foreach word $words {
        if {[string match *=* $word] || $word eq "params:"} {
            break
        }
        lappend nodes $word
    }
    return $nodes
}

# Name a node's net in the flattened netlist
proc ::ota_op::net {node path connections} {
    # Take a piece of an rc-extracted net, NET__..., as NET
    regsub {^(.+?)__.*$} $node {\1} node
    if {[dict exists $connections $node]} {
        return [dict get $connections $node]
    }
    if {$node eq "0" || ![llength $path]} {
        return $node
    }
    return [join [list {*}$path $node] .]
}

# List the kit devices under a subcircuit, each as its ngspice name, its instance path and its drain, gate, source and body nets
proc ::ota_op::flatten {cells cell {path {}} {connections {}}} {
    variable top_instance
    set devices {}
    foreach words [dict get $cells $cell elements] {
        set name [lindex $words 0]
        set nodes [lrange [nodes $words] 1 end]
        set nets [lmap node $nodes {net $node $path $connections}]
        set instance [join [list {*}$path $name] .]
        switch -glob -- $name {
            m* {
                if {[llength $nodes] < 5} {
                    error "device $instance of $cell has no drain, gate, source, body and model"
                }
                lappend devices [list m.$top_instance.$instance $instance [lrange $nets 0 3]]
            }
            x* {
                set model [lindex $nodes end]
                set nets [lrange $nets 0 end-1]
                if {[dict exists $cells $model]} {
                    # Give the subcircuit's ports the nets they connect to here
                    set ports [dict get $cells $model ports]
                    if {[llength $ports] != [llength $nets]} {
                        error "instance $instance of $cell gives $model [llength $nets] nodes for [llength $ports] ports"
                    }
                    set inner {}
                    foreach port $ports parent $nets {
                        dict set inner $port $parent
                    }
                    lappend devices {*}[flatten $cells $model [list {*}$path $name] $inner]
                } elseif {[string match sky130_fd_pr__*fet* $model]} {
                    if {[llength $nets] != 4} {
                        error "kit device $instance of $cell has [llength $nets] nodes, not a drain, gate, source and body"
                    }
                    lappend devices [list m.$top_instance.$instance.m$model $instance $nets]
                } elseif {![string match sky130_fd_pr__* $model]} {
                    error "instance $instance of $cell calls $model, which is neither a subcircuit of the netlist nor a kit device"
                }
            }
        }
    }
    return $devices
}

proc ::ota_op::in_stack {device} {
    variable stack_nets
    lassign [lindex $device 2] drain gate source
    return [expr {$drain in $stack_nets || $source in $stack_nets}]
}

# Take a device with its gate on one of gates and its source on one of sources. Take the source
# at either end, because an extracted device may name its drain and source the other way.
proc ::ota_op::on_nets {device gates sources} {
    lassign [lindex $device 2] drain gate source
    return [expr {$gate in $gates && ($drain in $sources || $source in $sources)}]
}

proc ::ota_op::in_pair {device} {
    variable input_nets
    variable tail_net
    return [on_nets $device $input_nets [list $tail_net]]
}

# Read the DUT netlist of a run and list its kit devices from the top cell down
proc ::ota_op::read_flat {path} {
    variable top_cell
    set cells [read_netlist $path]
    if {![dict exists $cells $top_cell]} {
        error "$path has no subcircuit $top_cell"
    }
    return [flatten $cells $top_cell]
}

# Index kit devices by the names that ngspice's tables give them
proc ::ota_op::index_devices {devices} {
    variable name_width
    set index {}
    foreach device $devices {
        dict lappend index [string range [lindex $device 0] 0 $name_width-1] $device
    }
    return $index
}

# Read the DUT netlist of a run and index its kit devices, once it shows the stacks and the pair
proc ::ota_op::read_devices {path} {
    variable top_cell
    variable stack_nets
    variable input_nets
    variable tail_net
    set devices [read_flat $path]

    # Stop on a netlist whose nets no longer show the stacks or the pair
    set stacks 0
    set pair 0
    foreach device $devices {
        incr stacks [in_stack $device]
        incr pair [in_pair $device]
    }
    if {!$stacks} {
        error "no device of $top_cell in $path has its drain or source on a reference stack net,\
            [string toupper [join $stack_nets {, }]]"
    }
    if {!$pair} {
        error "no device of $top_cell in $path has its gate on [join [string toupper $input_nets] { or }]\
            and its source on [string toupper $tail_net]"
    }
    return [index_devices $devices]
}

# Return the netlist device that a table names, which must be the only one the cut name can stand for
proc ::ota_op::find_device {index name table} {
    variable name_width
    if {![dict exists $index $name]} {
        error "device $name in $table matches no kit device of cells.spice"
    }
    set devices [dict get $index $name]
    if {[llength $devices] > 1} {
        error "device $name in $table could be any of [join [lmap device $devices {lindex $device 1}] {, }],\
            whose names ngspice cuts to the same $name_width characters"
    }
    return [lindex $devices 0]
}

# Return the least saturation margin of a table in mV, with the device that has it
proc ::ota_op::least_margin {devices index table} {
    variable idle_current
    set least ""
    foreach device $devices {
        lassign $device name vds vdsat id
        set known [find_device $index $name $table]
        if {abs($id) < $idle_current || [in_stack $known]} {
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

# Sum and count the gm of a table's devices with their gate on one of gates and their source on one of sources
proc ::ota_op::sum_gm {rows index table gates sources} {
    set sum 0.0
    set count 0
    foreach row $rows {
        lassign $row name gm
        if {[on_nets [find_device $index $name $table] $gates $sources]} {
            set sum [expr {$sum + $gm}]
            incr count
        }
    }
    return [list $sum $count]
}

# Return the noise factor, the input-referred density against one input device's 4kT/gm
proc ::ota_op::noise_factor {gm_path noise_path index} {
    variable boltzmann
    variable input_nets
    variable tail_net
    lassign [sum_gm [read_table $gm_path gm] $index $gm_path $input_nets [list $tail_net]] pair count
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
    set index [read_devices [file join $folder cells.spice]]
    set points {mid high low}
    set modes [read_record [file join $folder cm.txt] $points]
    set worst ""
    set cm_error ""
    foreach point $points {
        set table [file join $folder sat_$point.txt]
        lassign [least_margin [read_table $table] $index $table] name margin
        puts [format "ota_op: at the %s output the least margin is %.1f mV, in %s" $point $margin $name]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
        set error_mv [expr {abs([dict get $modes $point])}]
        if {$cm_error eq "" || $error_mv > $cm_error} {
            set cm_error $error_mv
        }
    }
    puts [format "noise_factor = %.3f" [noise_factor [file join $folder gm_mid.txt] [file join $folder noise.txt] $index]]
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
