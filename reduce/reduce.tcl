# Extracted netlist reduction

namespace eval ::reduce {
    # Split a group whose pins lie further apart than this from the port, in ohms
    variable spread 10.0

    # Eliminate a capacitor-only node whose time constant is under this, in seconds
    variable tau_limit 1e-12

    # Short a group to its port under this resistance, in ohms
    variable short_limit 1.0

    # Drop a resistor that carries less than this share of the current driven across it
    variable current_limit 0.01

    # Report each net as it is reduced
    variable verbose 0

    # Diffusion geometry, averaged when fingers merge
    variable geometry {ad as pd ps}
}

# Read a flat netlist of one subcircuit
proc ::reduce::read_netlist {path} {
    if {![file readable $path]} {
        error "reduce: no netlist at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Join continuation lines
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "reduce: line $number continues nothing"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set netlist [dict create name "" ports {} devices {} resistors {} capacitors {}]
    set ended 0
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$ended} {
            error "reduce: line $number follows .ends"
        }
        switch -glob -- $head {
            .subckt {
                if {[dict get $netlist name] ne "" || [llength $words] < 2} {
                    error "reduce: line $number is not a single .subckt"
                }
                dict set netlist name [lindex $words 1]
                dict set netlist ports [lrange $words 2 end]
            }
            .ends {
                if {[dict get $netlist name] eq ""} {
                    error "reduce: line $number ends no subcircuit"
                }
                set ended 1
            }
            x* {
                dict lappend netlist devices [parse_device $number $words]
            }
            r* -
            c* {
                if {[llength $words] != 4} {
                    error "reduce: line $number is not a two-terminal element: $line"
                }
                lassign $words name a b value
                if {![string is double -strict $value] || $value < 0
                    || ([string match r* $head] && $value == 0)} {
                    error "reduce: line $number has no usable value: $line"
                }
                if {[string match r* $head]} {
                    dict lappend netlist resistors [list $a $b $value]
                } else {
                    dict lappend netlist capacitors [list $a $b $value]
                }
            }
            default {
                error "reduce: line $number is not understood: $line"
            }
        }
    }
    if {[dict get $netlist name] eq "" || !$ended} {
        error "reduce: $path holds no complete subcircuit"
    }
    return $netlist
}

# Split a device line into name, nodes, model and parameters
proc ::reduce::parse_device {number words} {
    set parameters [dict create]
    set plain {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lassign [split $word =] key value
            if {![string is double -strict $value]} {
                error "reduce: line $number has a parameter that is not a number: $word"
            }
            dict set parameters [string tolower $key] $value
        } else {
            if {[dict size $parameters]} {
                error "reduce: line $number has a node after its parameters"
            }
            lappend plain $word
        }
    }
    if {[llength $plain] < 3} {
        error "reduce: line $number has too few nodes"
    }
    return [dict create name [lindex $words 0] nodes [lrange $plain 0 end-1] \
        model [lindex $plain end] parameters $parameters]
}

# Give each terminal its role, with drain and source alike
proc ::reduce::roles {device} {
    set count [llength [dict get $device nodes]]
    if {[string match *fet* [dict get $device model]] && $count == 4} {
        return {sd g sd b}
    }
    set roles {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend roles t$i
    }
    return $roles
}

# Name the class of a device from its model and sizes
proc ::reduce::device_class {device} {
    variable geometry
    set class [list [dict get $device model]]
    foreach key [lsort [dict keys [dict get $device parameters]]] {
        if {$key ni $geometry && $key ni {m mult}} {
            lappend class $key [dict get $device parameters $key]
        }
    }
    return $class
}

# Group nodes into nets joined by resistors
proc ::reduce::find_nets {netlist} {
    array set parent {}
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b
        set ra [root parent $a]
        set rb [root parent $b]
        if {$ra ne $rb} {
            set parent($ra) $rb
        }
    }
    foreach device [dict get $netlist devices] {
        foreach node [dict get $device nodes] {
            root parent $node
        }
    }
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b
        root parent $a
        root parent $b
    }
    foreach port [dict get $netlist ports] {
        root parent $port
    }

    set members [dict create]
    foreach node [array names parent] {
        dict lappend members [root parent $node] $node
    }
    return $members
}

# Follow union-find links to a root, adding the node if new
proc ::reduce::root {parent_name node} {
    upvar 1 $parent_name parent
    if {![info exists parent($node)]} {
        set parent($node) $node
        return $node
    }
    set path {}
    while {$parent($node) ne $node} {
        lappend path $node
        set node $parent($node)
    }
    foreach step $path {
        set parent($step) $node
    }
    return $node
}

# Pick the port node of a net and its other labelled nodes
proc ::reduce::net_names {nodes} {
    set named {}
    set prefixes [dict create]
    foreach node $nodes {
        set cut [string first __ $node]
        if {$cut < 0} {
            lappend named $node
        } else {
            dict incr prefixes [string range $node 0 [expr {$cut - 1}]]
        }
    }
    if {![llength $named]} {
        error "reduce: the net of [lindex [lsort $nodes] 0] has no node named for it"
    }
    set port ""
    foreach name [lsort $named] {
        if {[dict exists $prefixes $name]} {
            set port $name
            break
        }
    }
    if {$port eq ""} {
        set port [lindex [lsort $named] 0]
    }
    return [list $port [lsort $named]]
}

# Reduce a netlist and return the reduced one with a summary
proc ::reduce::reduce {netlist} {
    variable adjacency
    variable pins_at
    variable caps_at
    variable capacitor
    variable next_capacitor
    variable pin_node
    variable node_map
    variable relocated
    variable resistors
    variable summary
    variable verbose
    foreach name {adjacency pins_at caps_at capacitor} {
        array unset $name
        array set $name {}
    }
    set next_capacitor 0
    set pin_node [dict create]
    set node_map [dict create]
    set relocated [dict create]
    set resistors {}
    set summary [dict create nets 0 groups 0 split 0 kept_capacitor_nodes 0 shorted 0 series 0 dropped 0 worst_change {0.0 0.0 none}]

    # Name each node's net
    set members [find_nets $netlist]
    array set net_of {}
    set labelled [dict create]
    dict for {root nodes} $members {
        lassign [net_names $nodes] port named
        foreach node $nodes {
            set net_of($node) $port
        }
        foreach name $named {
            dict set labelled $name $port
        }
    }

    # Index pins by node under the class and role that they carry
    set devices [dict get $netlist devices]
    set index 0
    foreach device $devices {
        set roles [roles $device]
        set nodes [dict get $device nodes]
        set class [device_class $device]
        for {set t 0} {$t < [llength $nodes]} {incr t} {
            set others {}
            for {set o 0} {$o < [llength $nodes]} {incr o} {
                if {$o != $t} {
                    lappend others "[lindex $roles $o]:$net_of([lindex $nodes $o])"
                }
            }
            lappend pins_at([lindex $nodes $t]) [list $index $t [list $class [lindex $roles $t] [lsort $others]]]
        }
        incr index
    }

    # Index capacitors by node
    set total_in 0.0
    foreach entry [dict get $netlist capacitors] {
        lassign $entry a b value
        set total_in [expr {$total_in + $value}]
        add_capacitor $a $b $value
    }

    # Build the conductance graph
    foreach entry [dict get $netlist resistors] {
        lassign $entry a b value
        if {$a ne $b} {
            join_nodes $a $b [expr {1.0 / $value}]
        }
    }

    # Reduce each net that has resistors
    dict for {root nodes} $members {
        set port $net_of([lindex $nodes 0])
        set wired 0
        foreach node $nodes {
            if {[info exists adjacency($node)]} {
                set wired 1
                break
            }
        }
        if {$wired} {
            dict incr summary nets
            set started [clock milliseconds]
            reduce_net $port $nodes $labelled
            if {$verbose} {
                puts "reduce: net $port, [llength $nodes] nodes, [expr {[clock milliseconds] - $started}] ms"
            }
        }
    }

    # Move capacitors onto the reduced nodes and merge parallel ones
    set merged [dict create]
    foreach id [array names capacitor] {
        lassign $capacitor($id) a b value
        set ends {}
        foreach end [list $a $b] {
            if {[dict exists $relocated $end]} {
                set end [dict get $relocated $end]
            }
            if {[dict exists $node_map $end]} {
                lappend ends [dict get $node_map $end]
            } else {
                lappend ends [list $end 1.0]
            }
        }
        foreach {na wa} [lindex $ends 0] {
            foreach {nb wb} [lindex $ends 1] {
                # Leave out a share whose ends meet on one node, which the printed totals then show
                if {$na eq $nb} {
                    continue
                }
                set pair [lsort [list $na $nb]]
                dict set merged $pair [expr {[value_of $merged $pair] + $value * $wa * $wb}]
            }
        }
    }
    set capacitors {}
    set total_out 0.0
    dict for {pair value} $merged {
        lappend capacitors [list {*}$pair $value]
        set total_out [expr {$total_out + $value}]
    }

    # Place each pin on its group's node and merge devices that coincide
    set merged_devices [merge_devices $devices]

    dict set summary devices [list [llength $devices] [llength $merged_devices]]
    dict set summary resistors [list [llength [dict get $netlist resistors]] [llength $resistors]]
    dict set summary capacitors [list [llength [dict get $netlist capacitors]] [llength $capacitors]]
    dict set summary capacitance [list $total_in $total_out]
    set reduced [dict create name [dict get $netlist name] ports [dict get $netlist ports] \
        devices $merged_devices resistors $resistors capacitors $capacitors]
    return [list $reduced $summary]
}

# Read a number from a dict, zero when absent
proc ::reduce::value_of {dictionary key} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return 0.0
}

# Add a capacitor between two nodes
proc ::reduce::add_capacitor {a b value} {
    variable capacitor
    variable caps_at
    variable next_capacitor
    if {$a eq $b || $value == 0} {
        return
    }
    set capacitor($next_capacitor) [list $a $b $value]
    lappend caps_at($a) $next_capacitor
    lappend caps_at($b) $next_capacitor
    incr next_capacitor
}

# Add a conductance between two nodes of the graph
proc ::reduce::join_nodes {a b g} {
    variable adjacency
    foreach {x y} [list $a $b $b $a] {
        if {[info exists adjacency($x)] && [dict exists $adjacency($x) $y]} {
            dict set adjacency($x) $y [expr {[dict get $adjacency($x) $y] + $g}]
        } else {
            dict set adjacency($x) $y $g
        }
    }
}

# Sum the live capacitance at a node
proc ::reduce::capacitance_at {node} {
    variable caps_at
    variable capacitor
    set total 0.0
    if {[info exists caps_at($node)]} {
        foreach id $caps_at($node) {
            if {[info exists capacitor($id)]} {
                set total [expr {$total + [lindex $capacitor($id) 2]}]
            }
        }
    }
    return $total
}

# Remove a node by star-mesh transform and return its neighbours
proc ::reduce::eliminate {node} {
    variable adjacency
    set neighbours $adjacency($node)
    unset adjacency($node)
    set total 0.0
    dict for {other g} $neighbours {
        set total [expr {$total + $g}]
        dict unset adjacency($other) $node
    }
    set pairs [dict get $neighbours]
    set count [llength $pairs]
    for {set i 0} {$i < $count} {incr i 2} {
        set a [lindex $pairs $i]
        set ga [lindex $pairs $i+1]
        for {set j [expr {$i + 2}]} {$j < $count} {incr j 2} {
            join_nodes $a [lindex $pairs $j] [expr {$ga * [lindex $pairs $j+1] / $total}]
        }
    }
    return [dict keys $neighbours]
}

# Find the kept node nearest to a node through resistors, with its resistance
proc ::reduce::nearest {start kept} {
    variable adjacency
    set distance [dict create $start 0.0]
    set done [dict create]
    set frontier [dict create $start 0.0]
    while {[dict size $frontier]} {
        set best ""
        dict for {node value} $frontier {
            if {$best eq "" || $value < $bestvalue} {
                set best $node
                set bestvalue $value
            }
        }
        dict unset frontier $best
        if {[dict exists $kept $best]} {
            return [list $best $bestvalue]
        }
        dict set done $best 1
        dict for {other g} $adjacency($best) {
            if {[dict exists $done $other]} {
                continue
            }
            set value [expr {$bestvalue + 1.0 / $g}]
            if {![dict exists $frontier $other] || $value < [dict get $frontier $other]} {
                dict set frontier $other $value
            }
        }
    }
    error "reduce: node $start has no path to a kept node"
}

# Reduce one net onto its groups of pins
proc ::reduce::reduce_net {port nodes labelled} {
    variable adjacency
    variable pins_at
    variable caps_at
    variable tau_limit
    variable spread
    variable short_limit
    variable current_limit
    variable pin_node
    variable node_map
    variable relocated
    variable resistors
    variable summary

    # Keep the port, labelled nodes and pin nodes
    set kept [dict create]
    set capacitive {}
    foreach node $nodes {
        if {$node eq $port || [dict exists $labelled $node] || [info exists pins_at($node)]} {
            dict set kept $node 1
        } elseif {[capacitance_at $node] > 0} {
            lappend capacitive $node
        }
    }

    # Keep capacitor-only nodes whose time constant to the nearest kept node is long
    set fast {}
    set fixed $kept
    foreach node $capacitive {
        lassign [nearest $node $fixed] target resistance
        if {[capacitance_at $node] * $resistance < $tau_limit} {
            lappend fast $node
        } else {
            dict set kept $node 1
            dict incr summary kept_capacitor_nodes
        }
    }

    # Move the others' capacitors to their nearest kept node
    foreach node $fast {
        dict set relocated $node [lindex [nearest $node $kept] 0]
    }

    # Factor the net's graph with the port as ground
    set left {}
    foreach node [dict keys $kept] {
        if {$node ne $port} {
            lappend left $node
        }
    }
    set original [dict create]
    foreach node $nodes {
        dict set original $node $adjacency($node)
    }
    set factor [factor $port [lsearch -all -inline -not -exact $nodes $port]]
    foreach node $nodes {
        unset -nocomplain adjacency($node)
    }

    # Group pins by class and role, split by resistance to the port
    set classes [dict create]
    set resistance [dict create $port 0.0]
    foreach node $left {
        dict set resistance $node [diagonal $factor $node]
        if {[info exists pins_at($node)]} {
            foreach pin $pins_at($node) {
                lassign $pin index terminal key
                dict lappend classes $key [list $index $terminal $node [dict get $resistance $node]]
            }
        }
    }
    foreach pin [expr {[info exists pins_at($port)] ? $pins_at($port) : {}}] {
        lassign $pin index terminal key
        dict lappend classes $key [list $index $terminal $port 0.0]
    }
    set groups {}
    dict for {key pins} $classes {
        set first ""
        set group {}
        foreach pin [lsort -real -index 3 $pins] {
            set r [lindex $pin 3]
            if {$first ne "" && $r - $first > $spread} {
                lappend groups [list pins $group]
                dict incr summary split
                set group {}
                set first ""
            }
            if {$first eq ""} {
                set first $r
            }
            lappend group $pin
        }
        lappend groups [list pins $group]
    }
    foreach node $left {
        if {![info exists pins_at($node)]} {
            lappend groups [list node $node]
        }
    }

    # Join groups that sit on the same nodes alike
    set unique [dict create]
    foreach group $groups {
        lassign $group kind content
        if {$kind eq "node"} {
            dict set unique [list node $content] $group
            continue
        }
        set shares [dict create]
        foreach pin $content {
            dict incr shares [lindex $pin 2]
        }
        set total [llength $content]
        set signature {}
        foreach node [lsort [dict keys $shares]] {
            lappend signature $node [format %.9g [expr {double([dict get $shares $node]) / $total}]]
        }
        if {[dict exists $unique $signature]} {
            lassign [dict get $unique $signature] kind pins
            dict set unique $signature [list pins [concat $pins $content]]
        } else {
            dict set unique $signature $group
        }
    }
    set groups [dict values $unique]
    dict incr summary groups [llength $groups]

    # Find each group's resistance to the port with equal current in each pin
    set count [llength $groups]
    set own {}
    foreach group $groups {
        lassign $group kind content
        set weights [dict create]
        if {$kind eq "node"} {
            dict set weights $content 1.0
        } else {
            set share [expr {1.0 / [llength $content]}]
            foreach pin $content {
                set node [lindex $pin 2]
                dict set weights $node [expr {[value_of $weights $node] + $share}]
            }
        }
        set x [solve $factor $weights $port]
        set sum 0.0
        dict for {node share} $weights {
            set sum [expr {$sum + $share * [dict get $x $node]}]
        }
        lappend own $sum
    }

    # Gather groups that share a node into clusters, each one node of the reduced net
    array set parent {}
    set cluster_of [dict create $port $port]
    for {set g 0} {$g < $count} {incr g} {
        lassign [lindex $groups $g] kind content
        root parent "group $g"
        if {$kind eq "node"} {
            set nodes_of_group [list $content]
        } else {
            set nodes_of_group [lsort -unique [lmap pin $content {lindex $pin 2}]]
        }
        foreach node $nodes_of_group {
            set other [root parent $node]
            set mine [root parent "group $g"]
            if {$other ne $mine} {
                set parent($other) $mine
            }
        }
    }
    set port_root [root parent $port]
    set names [dict create]
    set next 0
    foreach node [dict keys $kept] {
        set top [root parent $node]
        if {![dict exists $names $top]} {
            if {$top eq $port_root} {
                dict set names $top $port
            } else {
                dict set names $top "${port}__s$next"
                incr next
            }
        }
        dict set cluster_of $node [dict get $names $top]
    }
    foreach node [dict keys $kept] {
        if {[dict exists $labelled $node] && [dict get $cluster_of $node] ne $port} {
            set name [dict get $cluster_of $node]
            dict for {other value} $cluster_of {
                if {$value eq $name} {
                    dict set cluster_of $other $node
                }
            }
        }
    }
    set clusters [lsort -unique [dict values $cluster_of]]

    # Merge each cluster's nodes and eliminate every other node of the net
    foreach {node neighbours} $original {
        set a [expr {[dict exists $cluster_of $node] ? [dict get $cluster_of $node] : $node}]
        dict for {other g} $neighbours {
            set b [expr {[dict exists $cluster_of $other] ? [dict get $cluster_of $other] : $other}]
            if {$a ne $b && [string compare $node $other] < 0} {
                join_nodes $a $b $g
            }
        }
    }
    set inner {}
    foreach node $nodes {
        if {![dict exists $cluster_of $node] && [info exists adjacency($node)]} {
            lappend inner $node
        }
    }
    factor $port $inner
    set live [lsearch -all -inline -not -exact $clusters $port]
    set size [llength $live]
    set position [dict create]
    set i 0
    foreach name $live {
        dict set position $name $i
        incr i
    }
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        lappend matrix [lrepeat $size 0.0]
    }
    foreach name $live {
        set i [dict get $position $name]
        if {![info exists adjacency($name)]} {
            error "reduce: cluster $name of net $port has no path to its port"
        }
        dict for {other g} $adjacency($name) {
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $g}]
            if {$other ne $port} {
                lset matrix $i [dict get $position $other] [expr {-$g}]
            }
        }
    }
    foreach node [concat $clusters $inner] {
        unset -nocomplain adjacency($node)
    }

    # Short clusters close to the port
    set impedance [expr {$size ? [invert $matrix] : {}}]
    set keep {}
    foreach name $live {
        set i [dict get $position $name]
        if {[lindex $impedance $i $i] < $short_limit && ![dict exists $labelled $name]} {
            dict for {node value} $cluster_of {
                if {$value eq $name} {
                    dict set cluster_of $node $port
                }
            }
            dict incr summary shorted
        } else {
            lappend keep $i
        }
    }
    set reduced {}
    set reduced_port {}
    foreach i $keep {
        set row {}
        set sum 0.0
        foreach j $keep {
            lappend row [lindex $matrix $i $j]
            set sum [expr {$sum + [lindex $matrix $i $j]}]
        }
        lappend reduced $row
        lappend reduced_port $sum
    }
    set kept_names [lmap i $keep {lindex $live $i}]
    set size [llength $keep]
    set impedance [expr {$size ? [invert $reduced] : {}}]

    # Drop resistors that carry little of the current driven across them, weakest first
    # Hold every node's resistance to its port within the same share of the exact one, because a
    # supply mesh has many parallel paths that each carry under 1% and together carry most of it.
    set candidates {}
    for {set i 0} {$i < $size} {incr i} {
        for {set j -1} {$j < $size} {incr j} {
            if {$j >= 0 && $j <= $i} {
                continue
            }
            set g [expr {$j < 0 ? [lindex $reduced_port $i] : -[lindex $reduced $i $j]}]
            if {$g > 0} {
                lappend candidates [list $i $j $g [carried $impedance $i $j $g]]
            }
        }
    }
    set chosen {}
    set present $impedance
    foreach candidate [lsort -real -index 3 $candidates] {
        lassign $candidate i j g
        if {[carried $present $i $j $g] < $current_limit
            && [drift $impedance $present $i $j $g] < $current_limit} {
            set present [remove_conductance $present $i $j $g]
            dict incr summary dropped
        } else {
            lappend chosen $candidate
        }
    }

    # Compare each cluster's resistance to the port with the full network's
    set rebuilt {}
    for {set i 0} {$i < $size} {incr i} {
        lappend rebuilt [lrepeat $size 0.0]
    }
    foreach candidate $chosen {
        lassign $candidate i j g
        lset rebuilt $i $i [expr {[lindex $rebuilt $i $i] + $g}]
        if {$j >= 0} {
            lset rebuilt $j $j [expr {[lindex $rebuilt $j $j] + $g}]
            lset rebuilt $i $j [expr {[lindex $rebuilt $i $j] - $g}]
            lset rebuilt $j $i [expr {[lindex $rebuilt $j $i] - $g}]
        }
        set a [lindex $kept_names $i]
        set b [expr {$j < 0 ? $port : [lindex $kept_names $j]}]
        lappend resistors [list $a $b [expr {1.0 / $g}]]
    }
    if {$size} {
        set check [invert $rebuilt]
        for {set i 0} {$i < $size} {incr i} {
            set was [lindex $impedance $i $i]
            set change [expr {abs([lindex $check $i $i] - $was) / $was}]
            if {$change > [lindex [dict get $summary worst_change] 0]} {
                dict set summary worst_change [list $change $was $port]
            }
        }
    }

    # Give each group its own node behind the rest of its equal-current resistance
    set cluster_resistance [dict create $port 0.0]
    foreach name $kept_names i [lsearch -all [lrepeat $size x] x] {
        dict set cluster_resistance $name [lindex $impedance $i $i]
    }
    set group_name {}
    for {set g 0} {$g < $count} {incr g} {
        lassign [lindex $groups $g] kind content
        set first [expr {$kind eq "node" ? $content : [lindex $content 0 2]}]
        set cluster [dict get $cluster_of $first]
        set series [expr {[lindex $own $g] - [dict get $cluster_resistance $cluster]}]
        if {$kind eq "node" || [lindex $own $g] < $short_limit || $series < $short_limit} {
            lappend group_name [expr {[lindex $own $g] < $short_limit ? $port : $cluster}]
        } else {
            lappend group_name "${port}__g$g"
            lappend resistors [list "${port}__g$g" $cluster $series]
            dict incr summary series
        }
    }

    # Map pins and capacitor ends onto the reduced nodes
    for {set g 0} {$g < $count} {incr g} {
        lassign [lindex $groups $g] kind content
        if {$kind eq "node"} {
            dict set node_map $content [list [lindex $group_name $g] 1.0]
            continue
        }
        foreach pin $content {
            lassign $pin index terminal node
            dict set pin_node $index,$terminal [lindex $group_name $g]
        }
    }
    foreach node [concat [list $port] $left] {
        if {![info exists pins_at($node)]} {
            continue
        }
        set share [expr {1.0 / [llength $pins_at($node)]}]
        set map [dict create]
        foreach pin $pins_at($node) {
            lassign $pin index terminal
            set name [dict get $pin_node $index,$terminal]
            dict set map $name [expr {[value_of $map $name] + $share}]
        }
        dict set node_map $node [dict get $map]
    }
    if {![dict exists $node_map $port]} {
        dict set node_map $port [list $port 1.0]
    }
}

# Factor the graph over the given nodes, ground held at the port
proc ::reduce::factor {port nodes} {
    variable adjacency
    if {![info exists adjacency($port)]} {
        error "reduce: net $port has no resistor at its port"
    }

    # Record each elimination as the node's pivot and its neighbours' shares
    set order {}
    array set degree {}
    array set bucket {}
    foreach node $nodes {
        set d [dict size $adjacency($node)]
        set degree($node) $d
        dict set bucket($d) $node 1
    }
    set low 0
    set left [llength $nodes]
    set pivots [dict create]
    set columns [dict create]
    while {$left > 0} {
        while {![info exists bucket($low)] || ![dict size $bucket($low)]} {
            incr low
        }
        dict for {node unused} $bucket($low) break
        dict unset bucket($low) $node
        unset degree($node)
        incr left -1

        set total 0.0
        dict for {other g} $adjacency($node) {
            set total [expr {$total + $g}]
        }
        if {$total <= 0} {
            error "reduce: node $node of net $port has no path to its port"
        }
        set column {}
        dict for {other g} $adjacency($node) {
            if {$other ne $port} {
                lappend column $other [expr {$g / $total}]
            }
        }
        lappend order $node
        dict set pivots $node $total
        dict set columns $node $column

        foreach other [eliminate $node] {
            if {![info exists degree($other)]} {
                continue
            }
            set d [dict size $adjacency($other)]
            if {$d != $degree($other)} {
                dict unset bucket($degree($other)) $other
                set degree($other) $d
                dict set bucket($d) $other 1
                if {$d < $low} {
                    set low $d
                }
            }
        }
    }

    # Take each node's parent in the elimination tree
    set positions [dict create]
    set i 0
    foreach node $order {
        dict set positions $node $i
        incr i
    }
    set parents [dict create]
    dict for {node column} $columns {
        set parent ""
        set best ""
        foreach {other share} $column {
            if {![dict exists $positions $other]} {
                continue
            }
            set position [dict get $positions $other]
            if {$best eq "" || $position < $best} {
                set best $position
                set parent $other
            }
        }
        dict set parents $node $parent
    }
    return [dict create order $order pivots $pivots columns $columns parents $parents]
}

# Return a node's resistance to ground from the factor
proc ::reduce::diagonal {factor node} {
    set pivots [dict get $factor pivots]
    set columns [dict get $factor columns]
    set parents [dict get $factor parents]
    set b [dict create $node 1.0]
    set sum 0.0
    for {set current $node} {$current ne ""} {set current [dict get $parents $current]} {
        set value [dict get $b $current]
        set sum [expr {$sum + $value * $value / [dict get $pivots $current]}]
        foreach {other share} [dict get $columns $current] {
            dict set b $other [expr {[value_of $b $other] + $share * $value}]
        }
    }
    return $sum
}

# Solve for node voltages under the given injected currents
proc ::reduce::solve {factor currents port} {
    set order [dict get $factor order]
    set pivots [dict get $factor pivots]
    set columns [dict get $factor columns]
    set b [dict create]
    dict for {node value} $currents {
        if {$node ne $port} {
            dict set b $node $value
        }
    }

    # Run forward through the elimination order
    set w [dict create]
    foreach node $order {
        if {![dict exists $b $node]} {
            continue
        }
        set value [dict get $b $node]
        dict set w $node [expr {$value / [dict get $pivots $node]}]
        foreach {other share} [dict get $columns $node] {
            dict set b $other [expr {[value_of $b $other] + $share * $value}]
        }
    }

    # Run back to the voltages
    set x [dict create $port 0.0]
    foreach node [lreverse $order] {
        set value [value_of $w $node]
        foreach {other share} [dict get $columns $node] {
            set value [expr {$value + $share * [dict get $x $other]}]
        }
        dict set x $node $value
    }
    return $x
}

# Invert a symmetric positive definite matrix
proc ::reduce::invert {matrix} {
    set size [llength $matrix]
    set a {}
    for {set i 0} {$i < $size} {incr i} {
        set row [lindex $matrix $i]
        for {set j 0} {$j < $size} {incr j} {
            lappend row [expr {$i == $j ? 1.0 : 0.0}]
        }
        lappend a $row
    }
    for {set k 0} {$k < $size} {incr k} {
        set best $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $a $i $k]) > abs([lindex $a $best $k])} {
                set best $i
            }
        }
        if {abs([lindex $a $best $k]) <= 1e-300} {
            error "reduce: the projected network is singular"
        }
        if {$best != $k} {
            set row [lindex $a $k]
            lset a $k [lindex $a $best]
            lset a $best $row
        }
        set pivot [lindex $a $k $k]
        set prow {}
        foreach value [lindex $a $k] {
            lappend prow [expr {$value / $pivot}]
        }
        lset a $k $prow
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $k} {
                continue
            }
            set f [lindex $a $i $k]
            if {$f == 0} {
                continue
            }
            set row {}
            foreach value [lindex $a $i] pvalue $prow {
                lappend row [expr {$value - $f * $pvalue}]
            }
            lset a $i $row
        }
    }
    set result {}
    foreach row $a {
        lappend result [lrange $row $size end]
    }
    return $result
}

# Return the share of the current driven across a conductance that it carries
proc ::reduce::carried {impedance i j g} {
    if {$j < 0} {
        return [expr {$g * [lindex $impedance $i $i]}]
    }
    return [expr {$g * ([lindex $impedance $i $i] + [lindex $impedance $j $j] - 2.0 * [lindex $impedance $i $j])}]
}

# Return the largest relative rise over the original of any node's resistance to ground
# once a conductance is taken out between i and j, or i and ground
proc ::reduce::drift {original present i j g} {
    set w {}
    foreach row $present {
        lappend w [expr {$j < 0 ? [lindex $row $i] : [lindex $row $i] - [lindex $row $j]}]
    }
    set across [expr {$j < 0 ? [lindex $w $i] : [lindex $w $i] - [lindex $w $j]}]
    set scale [expr {$g / (1.0 - $g * $across)}]
    set worst 0.0
    set k 0
    foreach wk $w {
        set was [lindex $original $k $k]
        set change [expr {([lindex $present $k $k] + $scale * $wk * $wk - $was) / $was}]
        if {$change > $worst} {
            set worst $change
        }
        incr k
    }
    return $worst
}

# Update an impedance matrix for a conductance taken out between i and j, or i and ground
proc ::reduce::remove_conductance {impedance i j g} {
    set w {}
    foreach row $impedance {
        lappend w [expr {$j < 0 ? [lindex $row $i] : [lindex $row $i] - [lindex $row $j]}]
    }
    set across [expr {$j < 0 ? [lindex $w $i] : [lindex $w $i] - [lindex $w $j]}]
    set scale [expr {$g / (1.0 - $g * $across)}]
    set result {}
    foreach row $impedance wk $w {
        set factor [expr {$scale * $wk}]
        lappend result [lmap value $row wl $w {expr {$value + $factor * $wl}}]
    }
    return $result
}

# Merge devices whose nodes coincide once each pin sits on its group
proc ::reduce::merge_devices {devices} {
    variable pin_node
    variable geometry
    set merged [dict create]
    set index 0
    foreach device $devices {
        set nodes {}
        set t 0
        foreach node [dict get $device nodes] {
            if {[dict exists $pin_node $index,$t]} {
                lappend nodes [dict get $pin_node $index,$t]
            } else {
                lappend nodes $node
            }
            incr t
        }
        incr index
        set parameters [dict get $device parameters]

        # Put drain and source in a fixed order
        if {[roles $device] eq {sd g sd b} && [string compare [lindex $nodes 0] [lindex $nodes 2]] > 0} {
            set nodes [list [lindex $nodes 2] [lindex $nodes 1] [lindex $nodes 0] [lindex $nodes 3]]
            foreach {one two} {ad as pd ps} {
                if {[dict exists $parameters $one] || [dict exists $parameters $two]} {
                    set first [value_of $parameters $one]
                    dict set parameters $one [value_of $parameters $two]
                    dict set parameters $two $first
                }
            }
        }

        set count [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
        set key [list [device_class $device] $nodes]
        if {![dict exists $merged $key]} {
            dict set merged $key [dict create name [dict get $device name] nodes $nodes \
                model [dict get $device model] parameters $parameters count 0 sums {}]
        }
        set entry [dict get $merged $key]
        dict set entry count [expr {[dict get $entry count] + $count}]
        set sums [dict get $entry sums]
        foreach name $geometry {
            if {[dict exists $parameters $name]} {
                dict set sums $name [expr {[value_of $sums $name] + [dict get $parameters $name] * $count}]
            }
        }
        dict set entry sums $sums
        dict set merged $key $entry
    }

    # Average the diffusion geometry over the merged fingers
    set result {}
    dict for {key entry} $merged {
        set parameters [dict get $entry parameters]
        set count [dict get $entry count]
        dict for {name sum} [dict get $entry sums] {
            dict set parameters $name [expr {$sum / $count}]
        }
        dict unset parameters m
        dict unset parameters mult
        if {$count != 1} {
            dict set parameters m $count
            dict set parameters mult $count
        }
        dict set entry parameters $parameters
        lappend result $entry
    }
    return $result
}

# Write a reduced netlist
proc ::reduce::write_netlist {netlist path source} {
    set channel [open $path w]
    puts $channel "* [dict get $netlist name], reduced from $source by reduce/reduce.tcl"
    puts $channel ".subckt [dict get $netlist name] [join [dict get $netlist ports]]"
    foreach device [dict get $netlist devices] {
        set words [list [dict get $device name] {*}[dict get $device nodes] [dict get $device model]]
        dict for {key value} [dict get $device parameters] {
            lappend words $key=[format %.6g $value]
        }
        puts $channel [join $words]
    }
    set i 0
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b value
        puts $channel "Rr$i $a $b [format %.6g $value]"
        incr i
    }
    set i 0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b value
        puts $channel "Cc$i $a $b [format %.6g $value]"
        incr i
    }
    puts $channel ".ends [dict get $netlist name]"
    close $channel
}

# Run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh reduce/reduce.tcl EXTRACTED.spice REDUCED.spice"
        exit 2
    }
    lassign $argv source target
    set ::reduce::verbose 1
    puts "reduce: reading $source"
    set netlist [::reduce::read_netlist $source]
    puts "reduce: reducing [dict get $netlist name]"
    lassign [::reduce::reduce $netlist] reduced summary
    file mkdir [file dirname $target]
    ::reduce::write_netlist $reduced $target $source
    dict with summary {
        puts "reduce: [lindex $devices 0] devices to [lindex $devices 1], [lindex $resistors 0] resistors\
            to [lindex $resistors 1], [lindex $capacitors 0] capacitors to [lindex $capacitors 1]"
        puts "reduce: $nets nets with wiring, $groups groups ($split split by spread),\
            $kept_capacitor_nodes capacitor nodes kept, $shorted clusters shorted,\
            $series series resistors, $dropped resistors dropped"
        puts [format "reduce: capacitance %.1f fF of %.1f fF kept" \
            [expr {[lindex $capacitance 1] * 1e15}] [expr {[lindex $capacitance 0] * 1e15}]]
        puts [format "reduce: largest rise of a resistance to its port %.2f%% (%.4g ohm on %s)" \
            [expr {100.0 * [lindex $worst_change 0]}] {*}[lrange $worst_change 1 2]]
    }
    puts "reduce: wrote $target"
}
