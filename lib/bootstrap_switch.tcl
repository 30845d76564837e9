# Bootstrapped switch primitive

namespace eval ::rechold::bootstrap_switch {
    variable defaults {
        switch_w 10
        switch_l 0.15
        switch_fingers 4
        cap_unit 10.6
        cb_units 4
        rail_units 2
        dummies 1
        ring_width 0.34
        pitch 0.38
    }

    # Each group shares one well: its guard, its bulk net, any wide rails and its rows of
    # {device w l {gate source drain count} ...}.
    # VH and VL are the cell's own rails, 0.2 V inside the supplies, which carry only the clock gates.
    # D = NOR(PHI, P) releases Y only after P has fallen, so G starts to fall before Y does.
    # The helpers use 1.8 um fingers, whose licon rows have an odd count of cuts, because Magic reads
    # about 250 ohms more at each terminal of a 2 um finger. The vl group's 6/1 row is gate capacitance
    # from VH to VL, which holds the clock gates' swing through each edge.
    variable groups {
        vdd {guard nwell bulk VDD rows {
            {pfet_01v8 3 0.27 {VL VDD VH 1}}}}
        sub {guard ptap bulk VSS rows {
            {nfet_01v8 1.8 0.15 {PB VSS CB 4} {D VSS Y 2} {PB VSS W 1}}
            {nfet_01v8 0.42 0.33 {VH VL VH 1}}
            {nfet_01v8 0.64 0.33 {VH VSS VL 1}}}}
        vh {guard nwell bulk VH rows {
            {pfet_01v8 1.8 0.15 {PHI VH PB 4} {PB VH P 2} {D VH Y 2}}
            {pfet_01v8 1.8 0.15 {PHI VH STACK 4} {P STACK D 4}}}}
        vl {guard isolated bulk VL rows {
            {nfet_01v8 1 0.15 {PHI VL PB 2} {PB VL P 5} {PHI VL D 1} {P VL D 1}}
            {nfet_01v8 6 1 {VH VL VL 4}}}}
        cb {guard isolated bulk CB rows {
            {nfet_01v8 1.8 0.15 {G CB IN 3} {G CB X 1} {P CB X 2}}}}
        ct {guard nwell bulk CT rows {
            {pfet_01v8_lvt 1.8 0.35 {CT VDD CT 3}}
            {pfet_01v8 1.8 0.15 {X CT G 3} {G CT X 1}}}}
        y {guard isolated bulk Y rows {
            {nfet_01v8 1.8 0.15 {VH Y G 3}}}}
        w {guard isolated bulk W rails {IN 1.0 OUT 1.0} rows {
            {nfet_01v8 @w @l {G IN OUT @n}}
            {nfet_01v8 1.8 0.15 {G IN W 2}}}}
    }
}

# Return a two-row map of Cb's units and each rail's decoupling units, Cb first
proc ::rechold::bootstrap_switch::cap_map {cb rail} {
    set letters [string repeat A $cb][string repeat B $rail][string repeat C $rail]
    set columns [expr {[string length $letters] / 2}]
    return [list [string range $letters 0 $columns-1] [string reverse [string range $letters $columns end]]]
}

proc ::rechold::bootstrap_switch::plan {cell params} {
    variable defaults
    variable groups
    set params [::rechold::merge_params bootstrap_switch $defaults $params]
    ::rechold::require_name [dict create cell $cell] cell
    set w [::rechold::require_number $params switch_w 0]
    set l [::rechold::require_number $params switch_l 0]
    ::rechold::check_size nfet_01v8 switch_w $w switch_l $l
    ::rechold::check_latchup switch_w $w
    set fingers [::rechold::require_count $params switch_fingers 1 32]
    ::rechold::require_count $params dummies 1 4
    ::rechold::guard_ring::check_ring [dict create type ptap \
        ring_width [dict get $params ring_width] pitch [dict get $params pitch]]

    # Build each group's rows between dummies
    set halves {}
    dict for {name group} $groups {
        set rows {}
        set bulk [dict get $group bulk]
        foreach row [dict get $group rows] {
            set row [string map [list @w $w @l $l @n $fingers] $row]
            set device [lindex $row 0]
            set dw [lindex $row 1]
            set dl [lindex $row 2]
            set slots {}
            foreach entry [lrange $row 3 end] {
                lassign $entry gate source drain count
                for {set i 0} {$i < $count} {incr i} {
                    lappend slots [::rechold::make_slot $params $device $dw $dl 1 $gate $source $drain]
                }
            }
            lappend rows [::rechold::dummy_row $params $device $dw $dl top $slots $bulk]
        }
        set rails [expr {[dict exists $group rails] ? [dict get $group rails] : {}}]
        set type [dict get $group guard]
        lappend halves [dict create cell $name primitive bootstrap_switch params $params ports {} \
            bulk $bulk rows $rows rails $rails island [expr {$type eq "isolated"}] \
            guard [dict create type [expr {$type eq "isolated" ? "ptap" : $type}] \
                width [dict get $params ring_width] pitch [dict get $params pitch] net $bulk]]
    }

    # Draw Cb and the rails' decoupling as one array without dummies, since none of them needs matching
    set unit [::rechold::require_number $params cap_unit 2 30]
    set cb [::rechold::require_count $params cb_units 2 16]
    if {$cb % 2} {
        error "cb_units: Cb's units stand two to a column, so $cb is not a count it can take"
    }
    set rail [::rechold::require_count $params rail_units 1 8]
    set map [cap_map $cb $rail]
    set caps [::rechold::cap_array::plan caps [dict create w $unit l $unit ring 0 shield none \
        rows 2 columns [string length [lindex $map 0]] groups [list A $cb B $rail C $rail] map $map]]
    set arrays [list [dict create plan $caps nets {TOPA CT BOTA CB TOPB VH BOTB VSS TOPC VL BOTC VSS}]]
    return [dict create cell $cell primitive bootstrap_switch params $params \
        ports {IN OUT PHI VDD VSS} halves $halves arrays $arrays]
}

# Return the subcircuit lines: every group's fingers, then every capacitor unit on the switch's nets
proc ::rechold::bootstrap_switch::device_lines {plan} {
    set lines {}
    foreach half [dict get $plan halves] {
        lappend lines {*}[::rechold::mos_lines $half [llength $lines]]
    }
    foreach array [dict get $plan arrays] {
        set nets [dict get $array nets]
        foreach line [::rechold::cap_array::device_lines [dict get $array plan]] {
            lassign $line name top bottom kit w l
            set count [expr {[llength $lines] + 1}]
            set prefix [expr {[string match XCD* $name] ? "XCD" : "XC"}]
            lappend lines [join [list $prefix$count [dict get $nets $top] [dict get $nets $bottom] $kit $w $l]]
        }
    }
    return $lines
}
