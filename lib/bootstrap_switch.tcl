# Bootstrapped switch primitive

namespace eval ::rechold::bootstrap_switch {
    variable defaults {
        switch_w 10
        switch_l 0.15
        switch_fingers 4
        cb_unit 15
        cb_units 1
        load_unit 10
        dummies 1
        ring_width 0.34
        pitch 0.38
    }

    # Each group shares one well: its guard, its bulk net, any wide rails and its rows of
    # {device w l {gate source drain count} ...}.
    # VH and VL are the cell's own rails, 0.2 V inside the supplies, which carry only the clock inverters.
    variable groups {
        vdd {guard nwell bulk VDD rows {
            {pfet_01v8 3 0.8 {VL VDD VH 1}}}}
        sub {guard ptap bulk VSS rows {
            {nfet_01v8 2 0.15 {PB VSS CB 4} {PB VSS Y 2} {PB VSS W 1}}
            {nfet_01v8 0.42 1 {VH VL VH 1}}
            {nfet_01v8 1.26 1 {VH VSS VL 1}}}}
        vh {guard nwell bulk VH rows {
            {pfet_01v8 2 0.15 {PHI VH PB 1} {PB VH P 1} {PB VH Y 1}}}}
        vl {guard isolated bulk VL rows {
            {nfet_01v8 1 0.15 {PHI VL PB 1} {PB VL P 1}}}}
        cb {guard isolated bulk CB rows {
            {nfet_01v8 2 0.15 {G CB IN 4} {G CB X 1} {P CB X 1}}}}
        ct {guard nwell bulk CT rows {
            {pfet_01v8_lvt 2 0.35 {CT VDD CT 2}}
            {pfet_01v8 2 0.15 {X CT G 3} {G CT X 1}}}}
        y {guard isolated bulk Y rows {
            {nfet_01v8 2 0.15 {VH Y G 2}}}}
        w {guard isolated bulk W rails {IN 1.0 OUT 1.0} rows {
            {nfet_01v8 @w @l {G IN OUT @n}}
            {nfet_01v8 2 0.15 {G IN W 2}}}}
    }
}

# Return a dummy-ring map with two groups of a count each about the centre
proc ::rechold::bootstrap_switch::pair_map {count} {
    switch $count {
        1 {return {DDDD DABD DDDD}}
        2 {return {DDDD DABD DBAD DDDD}}
        4 {return {DDDDDD DABABD DBABAD DDDDDD}}
    }
    error "cb_units: $count units a half is not one of 1, 2, 4"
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
        lappend halves [dict create cell $name primitive bootstrap_switch params $params ports {} \
            bulk $bulk rows $rows rails $rails \
            guard [dict create type [dict get $group guard] width [dict get $params ring_width] \
                pitch [dict get $params pitch] net $bulk]]
    }

    # Draw Cb and the clock-port loads and rail decoupling with the capacitor array
    set cb_unit [::rechold::require_number $params cb_unit 2 30]
    set cb_units [::rechold::require_count $params cb_units 1 4]
    set cb [::rechold::cap_array::plan boost [dict create w $cb_unit l $cb_unit \
        rows [llength [pair_map $cb_units]] columns [string length [lindex [pair_map $cb_units] 0]] \
        groups [list A $cb_units B $cb_units] map [pair_map $cb_units]]]
    set load_unit [::rechold::require_number $params load_unit 2 30]
    set loads [::rechold::cap_array::plan loads [dict create w $load_unit l $load_unit \
        rows 4 columns 5 groups {A 1 B 1 C 2 E 2} map {DDDDD DEACD DCBED DDDDD}]]
    set arrays [list \
        [dict create plan $cb nets {TOPA CT BOTA CB TOPB CT BOTB CB SHIELD VSS}] \
        [dict create plan $loads nets {TOPA PHI BOTA VSS TOPB PHIB BOTB VSS TOPC VH BOTC VSS TOPE VL BOTE VSS SHIELD VSS}]]
    return [dict create cell $cell primitive bootstrap_switch params $params \
        ports {IN OUT PHI PHIB VDD VSS} halves $halves arrays $arrays]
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
