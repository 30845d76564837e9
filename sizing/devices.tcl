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

# Write one deck that biases every device finger at its current and reads its op and noise
proc ::sizing::write_deck {path params corner} {
    variable kits
    variable quantities
    variable noise_frequency
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* Sizing devices at [dict get $corner name]" \
        ".lib $models [dict get $corner process]" ".temp [dict get $corner temp]"]
    set control {}
    dict for {name device} [dict get $params devices] {
        set kit [dict get $kits [dict get $device device]]
        set fingers [dict get $device fingers]
        set current [expr {[role_current $params [dict get $device role]] / $fingers}]
        lappend lines "Vd_$name d_$name 0 [dict get $device vd]" \
            "Vs_$name s_$name 0 [dict get $device vs]" \
            "Vb_$name b_$name 0 [dict get $device vb]" \
            "Vg_$name g_$name 0 0.9 ac 1" \
            "Vm_$name m_$name d_$name 0" \
            "X$name m_$name g_$name s_$name b_$name $kit w=[dict get $device w] l=[dict get $device l]" \
            "H_$name out_$name 0 Vm_$name 1"
        set instance "@m.x$name.m$kit"
        lappend control "dc vg_$name 0 1.8 0.002" \
            "let current_$name = abs(i(vm_$name))" \
            "meas dc gate_$name when current_$name = $current" \
            "alter vg_$name dc = \$&gate_$name" \
            "op"
        foreach quantity $quantities {
            lappend control "let ${quantity}_$name = ${instance}\[$quantity\]"
        }
        lappend control "let id_$name = abs(i(vm_$name))" \
            "print [join [lmap q [concat id $quantities] {string cat ${q}_$name}]]" \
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
    variable quantities
    if {![file readable $path]} {
        error "no ngspice log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    dict for {name device} [dict get $params devices] {
        foreach quantity [concat id $quantities sid] {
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

# Run every corner's deck at once, one ngspice thread each
proc ::sizing::run_corners {params corners folder} {
    file mkdir $folder
    set pipes {}
    foreach corner $corners {
        set name [dict get $corner name]
        set deck [file join $folder $name.sp]
        write_deck $deck $params $corner
        set log [file join $folder $name.out]
        puts "sizing: running the device deck at $name"
        dict set pipes $name [list [open |[list ngspice -b $deck 2>@1] r] $log]
    }
    set results {}
    dict for {name pipe} $pipes {
        lassign $pipe channel log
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
