# One-device characterisation runs

namespace eval ::sizing {
    variable noise_frequency 50e6
    variable kits {
        nfet_01v8 sky130_fd_pr__nfet_01v8
        nfet_01v8_lvt sky130_fd_pr__nfet_01v8_lvt
        pfet_01v8 sky130_fd_pr__pfet_01v8
        pfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt
    }
    variable quantities {gm gds vdsat vth cgg}
    variable parallel_runs 3
}

# Return the drain current of each device for the planned split
proc ::sizing::role_current {params role} {
    set tail [positive tail [dict get $params tail]]
    set source [positive source [dict get $params source]]
    switch $role {
        in {return [expr {$tail / 2.0}]}
        source {return $source}
        sink - cascode {return [expr {$source - $tail / 2.0}]}
    }
    error "role: unknown device role '$role'"
}

# Return the names that a run prints for a device of this role
proc ::sizing::role_quantities {role} {
    variable quantities
    switch $role {
        switch {return {cgg cgso cgdo capbd capbs}}
        cascode {return [concat id $quantities cdd cgdo capbd sid]}
        source - sink {return [concat id $quantities reference sid]}
    }
    return [concat id $quantities sid]
}

# Return the lines that find the gate voltage giving a device its current, then solve the op
proc ::sizing::bias_lines {name current} {
    return [list "dc vg_$name 0 1.8 0.002" \
        "let current_$name = abs(i(vm_$name))" \
        "meas dc gate_$name when current_$name = $current" \
        "alter vg_$name dc = \$&gate_$name" \
        "op"]
}

# Write one deck that biases every device finger at its current and reads its op and noise
proc ::sizing::write_deck {path params corner} {
    variable kits
    variable noise_frequency
    set margin [positive reference_margin [dict get $params reference_margin]]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* Sizing devices at [dict get $corner name]" \
        ".lib $models [dict get $corner process]" ".temp [dict get $corner temp]"]
    set control {}
    set references {}
    dict for {name device} [dict get $params devices] {
        set type [dict get $device device]
        set kit [dict get $kits $type]
        set role [dict get $device role]
        set fingers [dict get $device fingers]
        set instance "@m.x$name.m$kit"

        # Tie a terminal to an earlier source's or sink's reference, set once that device has run
        set moves {}
        set levels {}
        foreach terminal {vd vs vb} {
            set level [dict get $device $terminal]
            if {![string is double -strict $level]} {
                if {$level ni $references} {
                    error "device $name: $terminal '$level' is neither a voltage nor an earlier source or sink"
                }
                lappend moves "alter ${terminal}_$name dc = \$reference_$level"
                set level 0
            }
            dict set levels $terminal $level
        }
        set geometry ""
        if {[dict exists $device ad]} {
            set ad [dict get $device ad]
            set pd [dict get $device pd]
            set geometry " ad=$ad as=$ad pd=$pd ps=$pd"
        }
        set gate [expr {$role eq "switch" ? [dict get $device vg] : 0.9}]
        lappend lines "Vd_$name d_$name 0 [dict get $levels vd]" \
            "Vs_$name s_$name 0 [dict get $levels vs]" \
            "Vb_$name b_$name 0 [dict get $levels vb]" \
            "Vg_$name g_$name 0 $gate ac 1" \
            "Vm_$name m_$name d_$name 0" \
            "X$name m_$name g_$name s_$name b_$name $kit w=[dict get $device w] l=[dict get $device l]$geometry" \
            "H_$name out_$name 0 Vm_$name 1"
        lappend control {*}$moves

        # Read a switch at its fixed gate, with no current and no noise
        if {$role eq "switch"} {
            lappend control "op"
            set printed {}
            foreach quantity [role_quantities $role] {
                lappend control "let ${quantity}_$name = ${instance}\[$quantity\]"
                lappend printed ${quantity}_$name
            }
            lappend control "print [join $printed]"
            continue
        }

        set current [expr {[role_current $params $role] / $fingers}]
        lappend control {*}[bias_lines $name $current]

        # Move a source's or sink's drain to Vdsat plus the margin from its rail, read at the safe drain first
        if {$role in {source sink}} {
            set sign [expr {[string match p* $type] ? "-" : "+"}]
            lappend control "let reference_$name = v(s_$name) $sign (abs(${instance}\[vdsat\]) + $margin)" \
                "set reference_$name = \$&reference_$name" \
                "alter vd_$name dc = \$reference_$name" \
                {*}[bias_lines $name $current] \
                "let reference_$name = v(d_$name)"
            lappend references $name
        }
        set printed {}
        foreach quantity [role_quantities $role] {
            if {$quantity ni {id reference sid}} {
                lappend control "let ${quantity}_$name = ${instance}\[$quantity\]"
            }
            if {$quantity ne "sid"} {
                lappend printed ${quantity}_$name
            }
        }
        lappend control "let id_$name = abs(i(vm_$name))" \
            "print [join $printed]" \
            "noise v(out_$name) vg_$name lin 1 $noise_frequency $noise_frequency" \
            "let sid_$name = onoise_spectrum^2" \
            "print sid_$name"
    }
    lappend lines ".control" {*}$control ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Parse a run's log into per-device figures, per finger
proc ::sizing::read_run {path params} {
    if {![file readable $path]} {
        error "no ngspice log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    dict for {name device} [dict get $params devices] {
        foreach quantity [role_quantities [dict get $device role]] {
            if {![regexp -line "^${quantity}_$name = (\\S+)" $text -> value]} {
                error "the run at $path printed no ${quantity}_$name"
            }
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "the run at $path gave ${quantity}_$name as '$value'"
            }
            dict set result $name $quantity $value
        }
    }
    return $result
}

# Run the corners' decks, one ngspice thread each and at most three at once
proc ::sizing::run_corners {params corners folder} {
    variable parallel_runs
    file mkdir $folder
    set waiting {}
    foreach corner $corners {
        set name [dict get $corner name]
        set deck [file join $folder $name.sp]
        write_deck $deck $params $corner
        lappend waiting [list $name $deck [file join $folder $name.out]]
    }
    set running {}
    set results {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $waiting] && [llength $running] < $parallel_runs} {
            set waiting [lassign $waiting next]
            lassign $next name deck log
            puts "sizing: running the device deck at $name"
            lappend running [list $name [open |[list ngspice -b $deck 2>@1] r] $log]
        }
        set running [lassign $running oldest]
        lassign $oldest name channel log
        set text [read $channel]
        set out [open $log w]
        puts -nonewline $out $text
        close $out
        if {[catch {close $channel} message]} {
            error "ngspice failed at $name, see $log"
        }
        dict set results $name [read_run $log $params]
    }
    return $results
}

# Read the corners from a locked limits file
proc ::sizing::read_corners {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set corners {}
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text $start end]
        set end [string first "\[\[" $rest 1]
        set body [expr {$end > 0 ? [string range $rest 0 $end-1] : $rest}]
        set corner {}
        foreach key {name process temp cap} {
            if {[regexp "(?n)^$key = \"?(\[^\"\n\]+)\"?" $body -> value]} {
                dict set corner $key [string trim $value]
            }
        }
        if {![dict exists $corner cap]} {
            dict set corner cap nom
        }
        lappend corners $corner
    }
    if {![llength $corners]} {
        error "no corners in $path"
    }
    return $corners
}

# Return the MIM area capacitance of a cap corner relative to nominal, from the kit
proc ::sizing::mim_factor {cap} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_$cap.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {sw_cap_mim_ca = \{([0-9.eE+-]+)\+corner_factor\*([0-9.eE+-]+)\}} $text -> nominal delta]} {
        error "no MIM area capacitance in $path"
    }
    return [expr {($nominal + $delta) / $nominal}]
}
