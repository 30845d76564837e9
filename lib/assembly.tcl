# Assembly of row groups

namespace eval ::rechold::assembly {
    variable defaults {
        parts required
        tiers required
        centre {}
        arrays {}
        ports required
        outputs {}
        strapped {}
        bus_widths {VDD 0.6 VSS 0.6}
    }
}

# Rename every net of a part's plan, failing on a net that the map leaves out
# A bulk that falls on another port's net keeps a name of its own, NET@well, so that the
# row engine draws its ring and gate-side track as the library cell does, not as wide as the rail.
proc ::rechold::assembly::rename {plan map name} {
    set bulk [dict get $plan bulk]
    if {![dict exists $map $bulk]} {
        error "part $name: net $bulk has no name in the assembly"
    }
    foreach {port net} $map {
        if {$port ne $bulk && $net eq [dict get $map $bulk]} {
            dict set map $bulk $net@well
            break
        }
    }
    set lookup [list apply {{map name net} {
        if {![dict exists $map $net]} {
            error "part $name: net $net has no name in the assembly"
        }
        return [dict get $map $net]
    }} $map $name]
    set rows {}
    foreach row [dict get $plan rows] {
        set slots {}
        foreach slot [dict get $row slots] {
            foreach end {gate source drain} {
                dict set slot $end [{*}$lookup [dict get $slot $end]]
            }
            lappend slots $slot
        }
        dict set row slots $slots
        lappend rows $row
    }
    dict set plan rows $rows
    dict set plan bulk [{*}$lookup [dict get $plan bulk]]
    set rails {}
    dict for {net width} [dict get $plan rails] {
        dict set rails [{*}$lookup $net] $width
    }
    dict set plan rails $rails
    if {[dict exists $plan locals]} {
        dict set plan locals [lmap net [dict get $plan locals] {{*}$lookup $net}]
    }
    dict set plan guard net [{*}$lookup [dict get $plan guard net]]
    dict set plan ports [lmap net [dict get $plan ports] {{*}$lookup $net}]
    return $plan
}

# Move a part's bulk, its dummies and its ring onto another name
proc ::rechold::assembly::rename_bulk {plan old new} {
    set rows {}
    foreach row [dict get $plan rows] {
        set slots {}
        foreach slot [dict get $row slots] {
            if {[dict get $slot dummy]} {
                foreach end {gate source drain} {
                    dict set slot $end $new
                }
            }
            lappend slots $slot
        }
        dict set row slots $slots
        lappend rows $row
    }
    dict set plan rows $rows
    dict set plan bulk $new
    dict set plan guard net $new
    return $plan
}

# Return row-engine rows from a list of {device l entries}, each entry {w gate source drain nf count}
proc ::rechold::assembly::rows_of {name specs bulk} {
    set rows {}
    foreach spec $specs {
        lassign $spec device l entries
        set slots {}
        set first ""
        foreach entry $entries {
            lassign $entry w gate source drain nf count
            if {$count eq ""} {
                set count 1
            }
            ::rechold::check_size $device "part $name w" $w "part $name l" $l
            ::rechold::check_latchup "part $name w" $w
            for {set i 0} {$i < $count} {incr i} {
                lappend slots [::rechold::make_slot {} $device $w $l $nf $gate $source $drain]
            }
            if {$first eq ""} {
                set first $w
            } elseif {$w != $first} {
                error "part $name: a row holds one finger width, not $first and $w um"
            }
        }
        set dummy [::rechold::make_slot {} $device $first $l 1 $bulk $bulk $bulk 1]
        lappend rows [dict create gate top slots [concat [list $dummy] $slots [list $dummy]]]
    }
    return $rows
}

# Build one part's plan from a library primitive, a list of rows, or a set of switches
proc ::rechold::assembly::part_plan {name spec} {
    set ring_width 0.34
    set pitch 0.38
    if {[dict exists $spec primitive]} {
        set primitive [dict get $spec primitive]
        set plan [::rechold::${primitive}::plan $name [dict get $spec params]]
        if {![dict exists $plan rows]} {
            error "part $name: $primitive does not draw as rows"
        }
        set plan [rename $plan [dict get $spec nets] $name]
        if {[dict exists $spec rows]} {
            dict lappend plan rows {*}[rows_of $name [dict get $spec rows] [dict get $plan bulk]]
        }
        if {[dict exists $spec rails]} {
            dict set plan rails [dict merge [dict get $plan rails] [dict get $spec rails]]
        }
    } elseif {[dict exists $spec switches]} {
        set params [dict merge {form nfet} [dict get $spec params]]
        set template [::rechold::transmission_gate::half \
            [::rechold::merge_params transmission_gate $::rechold::transmission_gate::defaults $params] \
            n CLK VSS ptap]
        set slots [dict get [lindex [dict get $template rows] 0] slots]
        set per_row [dict get $spec per_row]
        set rows {}
        set row {}
        foreach switch [dict get $spec switches] {
            lassign $switch a b clk
            foreach slot $slots {
                if {![dict get $slot dummy]} {
                    dict set slot source $a
                    dict set slot drain $b
                    dict set slot gate $clk
                }
                lappend row $slot
            }
            if {[llength $row] == $per_row * [llength $slots]} {
                lappend rows [dict create gate top slots $row]
                set row {}
            }
        }
        if {[llength $row]} {
            lappend rows [dict create gate top slots $row]
        }
        set plan [dict create cell $name primitive transmission_gate params $params ports {} \
            bulk VSS rows $rows rails {} \
            guard [dict create type ptap width $ring_width pitch $pitch net VSS]]
    } else {
        set bulk [dict get $spec bulk]
        set plan [dict create cell $name primitive row params {} ports {} bulk $bulk \
            rows [rows_of $name [dict get $spec rows] $bulk] \
            rails [expr {[dict exists $spec rails] ? [dict get $spec rails] : {}}] \
            guard [dict create type [dict get $spec guard] width $ring_width pitch $pitch net $bulk]]
    }
    dict set plan cell $name
    dict set plan ports {}

    # Give a bulk that is also a rail a name of its own, as rename does
    set bulk [dict get $plan bulk]
    if {[dict exists $plan rails $bulk]} {
        set plan [rename_bulk $plan $bulk $bulk@well]
    }
    return $plan
}

proc ::rechold::assembly::plan {cell params} {
    variable defaults
    set params [::rechold::merge_params assembly $defaults $params]
    ::rechold::require_name [dict create cell $cell] cell

    # Build the parts and check that every one stands in one tier
    set parts {}
    dict for {name spec} [dict get $params parts] {
        dict set parts $name [part_plan $name $spec]
    }
    set placed {}
    foreach tier [dict get $params tiers] {
        foreach name $tier {
            if {![dict exists $parts $name]} {
                error "tiers: no part $name"
            }
            if {$name in $placed} {
                error "tiers: part $name stands twice"
            }
            lappend placed $name
        }
    }
    foreach name [dict keys $parts] {
        if {$name ni $placed} {
            error "tiers: part $name stands in no tier"
        }
    }
    if {[llength [dict get $params tiers]] != 3} {
        error "tiers: an assembly has three tiers, bottom, middle and top"
    }

    # Build the capacitor arrays with the nets of their plates
    set arrays {}
    foreach array [dict get $params arrays] {
        set sub [::rechold::cap_array::plan [dict get $array cell] [dict get $array params]]
        lappend arrays [dict create plan $sub nets [dict get $array nets]]
    }
    set halves [lmap name $placed {dict get $parts $name}]
    set plan [dict create cell $cell primitive assembly params $params ports [dict get $params ports] \
        halves $halves arrays $arrays tiers [dict get $params tiers]]

    # Check that each strapped net joins two parts or more
    foreach net [dict get $params strapped] {
        if {[user_count $plan $net] < 2} {
            error "strapped: net $net joins fewer than two parts"
        }
    }
    return $plan
}

# Return the subcircuit lines of every part and array, numbered through, with each well on its net
proc ::rechold::assembly::device_lines {plan} {
    return [lmap line [::rechold::bootstrap_switch::device_lines $plan] {regsub -all {@well} $line {}}]
}

proc ::rechold::assembly::base {net} {
    return [lindex [split $net @] 0]
}

# Count the parts and capacitor plates that a net touches, a well with its net
proc ::rechold::assembly::user_count {plan net} {
    set net [base $net]
    set count 0
    foreach half [dict get $plan halves] {
        if {$net in [lmap n [::rechold::assembly::group_nets $half] {base $n}]} {
            incr count
        }
    }
    foreach array [dict get $plan arrays] {
        incr count [llength [lsearch -all [dict values [dict get $array nets]] $net]]
    }
    return $count
}

# Return the nets of a part, its bulk first
proc ::rechold::assembly::group_nets {half} {
    set nets [list [dict get $half bulk]]
    foreach row [dict get $half rows] {
        foreach slot [dict get $row slots] {
            foreach end {gate source drain} {
                set net [dict get $slot $end]
                if {$net ni $nets} {
                    lappend nets $net
                }
            }
        }
    }
    return $nets
}
