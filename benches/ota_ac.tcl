# OTA AC post step

source [file join [file dirname [file normalize [info script]]] ota_op.tcl]

namespace eval ::ota_ac {
    # Each booster's input devices, by their gate and source nets, with the load the deck wrote for its output
    variable boosters {
        booster_p_mhz {gate fp source vp_t load load_p}
        booster_n_mhz {gate xp source up_t load load_n}
    }
}

# Return a booster's input gm and device count, from the table's devices on the booster's nets
proc ::ota_ac::input_gm {devices index netlist table rows gate source} {
    set gate_net [string toupper $gate]
    set source_net [string toupper $source]

    # Count the inputs in the netlist
    set inputs 0
    foreach device $devices {
        incr inputs [::ota_op::on_nets $device [list $gate] [list $source]]
    }
    if {!$inputs} {
        error "no device of $::ota_op::top_cell in $netlist has its gate on $gate_net and its source on $source_net"
    }

    # Sum their gm, and stop on a table that lacks some, which would read the booster slow
    lassign [::ota_op::sum_gm $rows $index $table [list $gate] [list $source]] gm count
    if {$count != $inputs} {
        error "$table holds $count of the $inputs devices with their gate on $gate_net and their source on $source_net"
    }
    if {$gm <= 0} {
        error "the input devices on $gate_net and $source_net hold $gm S in $table"
    }
    return [list $gm $count]
}

proc ::ota_ac::main {folder} {
    variable boosters

    # Read the run's netlist, device table and loads
    set netlist [file join $folder cells.spice]
    set devices [::ota_op::read_flat $netlist]
    set index [::ota_op::index_devices $devices]
    set table [file join $folder gm.txt]
    set rows [::ota_op::read_table $table gm]
    set record [file join $folder loads.txt]
    set loads [::ota_op::read_record $record {load_p load_n}]

    # Divide each booster's input gm by its load. Print nothing until both have read,
    # so that a failed step leaves no figure behind.
    set lines {}
    foreach {figure booster} $boosters {
        dict with booster {}
        set capacitance [dict get $loads $load]
        if {[regexp -nocase {nan|inf} $capacitance] || $capacitance <= 0} {
            error "$load in $record is $capacitance F, not a positive capacitance"
        }
        lassign [input_gm $devices $index $netlist $table $rows $gate $source] gm count
        set mhz [expr {$gm / (2 * acos(-1) * $capacitance) / 1e6}]
        lappend lines [format "ota_ac: %s input gm %.4e S from %d %s, load %.1f fF" [string range $figure 0 end-4] \
            $gm $count [expr {$count == 1 ? "device" : "devices"}] [expr {$capacitance * 1e15}]]

        # Print tenths of a MHz, because the table and the record hold six significant digits,
        # and the hundredths can then fall one off a reading at full precision
        lappend lines [format "%s = %.1f" $figure $mhz]
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "ota_ac: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {::ota_ac::main $env(SIGNOFF_DIR)} message]} {
        puts stderr "ota_ac: $message"
        exit 1
    }
}
