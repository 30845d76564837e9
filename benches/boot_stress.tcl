# Bootstrap stress post step

namespace eval ::stress {}

# Read the terminal pairs of every MOS and every MIM capacitor in a subcircuit
proc ::stress::read_pairs {path} {
    if {![file readable $path]} {
        error "no readable subcircuit at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pairs {}
    set devices 0
    set capacitors 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+fet\S*)} $line -> d g s b model]} {
            incr devices
            set ends [list $g $s $g $d $d $s $g $b $d $b $s $b]
        } elseif {[regexp -nocase {^X\S*\s+(\S+)\s+(\S+)\s+\S*cap_mim\S*(\s|$)} $line -> top bottom]} {
            incr capacitors
            set ends [list $top $bottom]
        } elseif {[regexp -nocase {^X.*cap_mim} $line]} {
            error "capacitor line '$line' does not name two nets before its model"
        } else {
            continue
        }
        foreach {a c} $ends {
            if {$a ne $c} {
                dict set pairs [lsort [list $a $c]] 1
            }
        }
    }
    if {!$devices} {
        error "no MOS device in $path"
    }
    if {!$capacitors} {
        error "no MIM capacitor in $path"
    }
    return [dict keys $pairs]
}

# Read a wrdata table with one time column and a header of vector names
proc ::stress::read_nodes {path} {
    if {![file readable $path]} {
        error "no readable node record at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $lines 0]
    if {[lindex $header 0] ne "time" || [llength $header] < 2} {
        error "node record $path has no header of vector names"
    }
    set nets {}
    foreach name [lrange $header 1 end] {
        if {![regexp -nocase {^v\((?:xdut\.)?([a-z0-9_]+)\)$} $name -> net]} {
            error "node record column '$name' is not a voltage"
        }
        lappend nets [string toupper $net]
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $header]} {
            error "node record line '$line' has [llength $line] values, not [llength $header]"
        }
        foreach value $line {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "node record value '$value' is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "node record $path holds no samples"
    }
    return [dict create nets $nets rows $rows]
}

# Return the largest magnitude of each pair over the samples from a time on, with when it happens
proc ::stress::worst_pairs {record pairs from {to 1e30}} {
    set nets [dict get $record nets]
    set columns {}
    foreach pair $pairs {
        set indices {}
        foreach net $pair {
            if {$net eq "VSS" || $net eq "0"} {
                lappend indices -1
            } else {
                set index [lsearch $nets $net]
                if {$index < 0} {
                    error "net $net of pair [join $pair -] is not in the node record"
                }
                lappend indices [expr {$index + 1}]
            }
        }
        dict set columns $pair $indices
    }
    set worst {}
    foreach row [dict get $record rows] {
        set time [lindex $row 0]
        if {$time < $from || $time > $to} {
            continue
        }
        dict for {pair indices} $columns {
            lassign $indices i j
            set a [expr {$i < 0 ? 0.0 : [lindex $row $i]}]
            set b [expr {$j < 0 ? 0.0 : [lindex $row $j]}]
            set value [expr {abs($a - $b)}]
            if {![dict exists $worst $pair] || $value > [lindex [dict get $worst $pair] 0]} {
                dict set worst $pair [list $value $time]
            }
        }
    }
    if {![dict size $worst]} {
        error "no sample between $from and $to s"
    }
    return $worst
}

# Return the pair with the greatest value, as {pair value time}
proc ::stress::greatest {worst} {
    set best ""
    dict for {pair entry} $worst {
        lassign $entry value time
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $pair $value $time]
        }
    }
    return $best
}

# Return the times and names of every clock edge through half the supply
proc ::stress::edges {record clocks supply} {
    set nets [dict get $record nets]
    set found {}
    foreach clock $clocks {
        set index [lsearch $nets $clock]
        if {$index < 0} {
            error "clock $clock is not in the node record"
        }
        incr index
        set previous ""
        foreach row [dict get $record rows] {
            set value [lindex $row $index]
            if {$previous ne "" && ($previous - $supply / 2.0) * ($value - $supply / 2.0) < 0} {
                lappend found [list [lindex $row 0] $clock [expr {$value > $previous ? "rising" : "falling"}]]
            }
            set previous $value
        }
    }
    return [lsort -real -index 0 $found]
}

# Return the least margin under the supply in the steady states before the edges, as {pair margin time}
# An edge that follows the previous one within 2 ns is left out, since no steady state lies between them.
proc ::stress::steady {record pairs edges supply from} {
    set least ""
    set previous -1
    foreach edge $edges {
        set time [lindex $edge 0]
        set start [expr {max($time - 1e-9, $previous + 2e-9)}]
        set previous $time
        if {$time < $from || $start >= $time - 0.2e-9} {
            continue
        }
        lassign [greatest [worst_pairs $record $pairs $start [expr {$time - 0.2e-9}]]] pair value
        set margin [expr {1000 * ($supply - $value)}]
        if {$least eq "" || $margin < [lindex $least 1]} {
            set least [list $pair $margin $time]
        }
    }
    if {$least eq ""} {
        error "no steady state before any edge after $from s"
    }
    return $least
}

proc ::stress::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh benches/boot_stress.tcl SUBCKT FROM_SECONDS"
    }
    lassign $argv subckt from
    if {![string is double -strict $from]} {
        error "start time '$from' is not a number"
    }
    set pairs [read_pairs $subckt]
    set record [read_nodes [file join $::env(SIGNOFF_DIR) nodes.txt]]
    set nets [dict get $record nets]
    set index [lsearch $nets VDD]
    if {$index < 0} {
        error "VDD is not in the node record"
    }
    set supply [lindex [lindex [dict get $record rows] end] [expr {$index + 1}]]
    set edges [edges $record PHI $supply]
    puts "[llength $pairs] terminal pairs, [llength $edges] edges of PHI"

    # Print every edge's worst pair and its margin under the supply
    set count 0
    foreach edge $edges {
        lassign $edge time clock sense
        if {$time < $from} {
            continue
        }
        lassign [greatest [worst_pairs $record $pairs [expr {$time - 0.5e-9}] [expr {$time + 3e-9}]]] pair value
        puts [format "edge %d, %s %s at %.2f ns: worst pair %s at %.4f V, margin %.1f mV" [incr count] \
            $clock $sense [expr {$time * 1e9}] [join $pair -] $value [expr {1000 * ($supply - $value)}]]
    }
    if {!$count} {
        error "no edge of PHI after $from s"
    }

    # Take every pair just before each edge, where the switch sits in a steady state
    lassign [steady $record $pairs $edges $supply $from] steady_pair steady_margin steady_time
    puts [format "least steady margin on pair %s before the edge at %.2f ns" [join $steady_pair -] [expr {$steady_time * 1e9}]]

    lassign [greatest [worst_pairs $record $pairs $from]] pair value time
    puts [format "worst pair %s at %.2f ns" [join $pair -] [expr {$time * 1e9}]]
    puts [format "steady_margin_mv = %.6g" $steady_margin]
    puts [format "boot_stress_v = %.6g" $value]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "boot_stress.tcl"} {
    if {[catch {::stress::main $argv} message]} {
        puts stderr "boot_stress: $message"
        exit 1
    }
}
