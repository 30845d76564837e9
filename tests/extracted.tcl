# Extracted figures against hand calculations

source [file join [file dirname [file normalize [info script]]] harness.tcl]

set runs [file join $root build signoff primitives]

# Sum the wiring capacitors between two nets of an extracted netlist, in fF
proc wiring_ff {path a b} {
    if {![file readable $path]} {
        error "no extracted netlist at $path"
    }
    set total 0.0
    set found 0
    foreach line [split [read_file $path] \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> n1 n2 value]} {
            if {($n1 eq $a && $n2 eq $b) || ($n1 eq $b && $n2 eq $a)} {
                if {![string is double -strict $value]} {
                    error "capacitor value '$value' in $path is not a number"
                }
                set total [expr {$total + $value * 1e15}]
                incr found
            }
        }
    }
    if {!$found} {
        error "no capacitor joins $a and $b in $path"
    }
    return $total
}

puts "capacitor array at tt"
case "extracted unit capacitance agrees with the kit's coefficients" {
    set values [figures::read_log [file join $runs spec cs_capacitance tt run.log]]
    lassign [figures::take $values {c_a_ff}] group
    set wiring [wiring_ff [file join $runs netlists cs_array.spice] TOPA BOTA]
    set units [dict get [figures::cell_param cs_array groups] A]
    set unit [expr {($group - $wiring) / $units}]

    # 2.0 fF/um2 and 0.19 fF/um of perimeter, for the cell's own unit size
    set w [figures::cell_param cs_array w]
    set l [figures::cell_param cs_array l]
    set hand [expr {2.0 * $w * $l + 0.19 * 2 * ($w + $l)}]
    puts [format "      unit %.1f fF extracted, %.1f fF by hand, with %.1f fF of wiring on the group" $unit $hand $wiring]
    expect_near $unit $hand [expr {0.02 * $hand}]
}

puts "bare route at tt"
case "bare crossing agrees with the kit's overlap and fringe capacitances" {
    set values [figures::read_log [file join $runs spec route_coupling tt run.log]]
    lassign [figures::take $values {bare_coupling_ff coupling_ff}] bare shielded
    set route [figures::cell_param route_bare width]
    set line [figures::cell_param route_bare aggressor_width]

    # Take metal4 over metal2 from the tech file's default variant, in aF/um2 and aF/um:
    # the overlap, both metal4 edges reaching down and both metal2 edges reaching up.
    set hand [expr {(20.33 * $route * $line + 2 * 46.38 * $route + 2 * 22.33 * $line) / 1000.0}]
    puts [format "      bare %.4f fF extracted, %.4f fF by hand, shielded %.3g fF" $bare $hand $shielded]

    # Magic spreads each edge's fringe over a halo of several um, and a narrow wire under the
    # edge takes only part of it, so the extraction sits under the full-fringe figure.
    # The window still catches a factor of two either way.
    if {$bare < 0.6 * $hand || $bare > 1.1 * $hand} {
        error "bare coupling $bare fF is outside 0.6 to 1.1 times the hand figure $hand fF"
    }
}

finish
