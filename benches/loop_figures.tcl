# Hold-loop figures from the Tian probe

# Each output line carries a probe at the break, Vprobe from the driven output X to the feedback
# side Y and Iprobe from ground into X. The bench excites both probes in one mode, + and - for dm or
# + and + for cm, and takes the half difference or half sum of the two lines' V(X) and I(Vprobe).
# For each case NAME it sets wr_singlescale and wr_vecnames and writes
#     wrdata NAME.txt vv iv vi ii
# with vv and iv from the 1 V injection and vi and ii from the 1 A injection, so the header is
# "frequency vv vv iv iv vi vi ii ii" and each line holds the frequency and the real and imaginary
# part of each vector. The loop gain is T = D / (1 - D), with D = 2 (iv vi - vv ii) + vv + ii.
# The cases are dm and cm at the mid, high and low output in the hold phase, dm_gate from a second
# pair of probes at the OTA gates at the mid output, and cm_sample in the sample phase.

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::loop {}

# Read a complex wrdata table as rows of frequency and real, imaginary pairs
proc ::loop::read_record {path names} {
    set header [list frequency]
    foreach name $names {
        lappend header $name $name
    }
    return [::wrdata::read_table $path $header rising]
}

# Return the loop gain at each frequency as {frequency real imaginary}
proc ::loop::tian {rows} {
    set points {}
    foreach row $rows {
        lassign $row frequency vv_re vv_im iv_re iv_im vi_re vi_im ii_re ii_im
        set d_re [expr {2.0 * ($iv_re * $vi_re - $iv_im * $vi_im - $vv_re * $ii_re + $vv_im * $ii_im) + $vv_re + $ii_re}]
        set d_im [expr {2.0 * ($iv_re * $vi_im + $iv_im * $vi_re - $vv_re * $ii_im - $vv_im * $ii_re) + $vv_im + $ii_im}]
        set n_re [expr {1.0 - $d_re}]
        set n_im [expr {-$d_im}]
        set scale [expr {$n_re * $n_re + $n_im * $n_im}]
        lappend points [list $frequency \
            [expr {($d_re * $n_re + $d_im * $n_im) / $scale}] \
            [expr {($d_im * $n_re - $d_re * $n_im) / $scale}]]
    }
    return $points
}

# Find every crossing of |T| through 1 and the margin there
proc ::loop::assess {points} {
    set magnitudes {}
    set phases {}
    set previous ""
    foreach point $points {
        lassign $point frequency real imaginary
        lappend magnitudes [expr {max(hypot($real, $imaginary), 1e-300)}]

        # Unwrap the phase from the lowest frequency
        set phase [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            set phase [expr {$phase + 360.0 * round(($previous - $phase) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }

    # Count a loop that starts with |T| of 1 or more and the wrong sign as having no margin
    lassign [lindex $points 0] frequency real
    if {[lindex $magnitudes 0] >= 1.0 && $real < 0} {
        return [dict create state regenerative]
    }

    # Interpolate log |T| and the phase in log frequency
    set crossings {}
    for {set k 0} {$k < [llength $points] - 1} {incr k} {
        set low [lindex $magnitudes $k]
        set high [lindex $magnitudes [expr {$k + 1}]]
        if {($low >= 1.0) == ($high >= 1.0)} {
            continue
        }
        set share [expr {log($low) / (log($low) - log($high))}]
        set f0 [lindex $points $k 0]
        set f1 [lindex $points [expr {$k + 1}] 0]
        set frequency [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
        set phase [expr {[lindex $phases $k] + $share * ([lindex $phases [expr {$k + 1}]] - [lindex $phases $k])}]
        lappend crossings [list $frequency [expr {180.0 + $phase}] [expr {$low >= 1.0 ? "falling" : "rising"}]]
    }
    if {![llength $crossings]} {
        return [dict create state [expr {[lindex $magnitudes 0] >= 1.0 ? "above" : "below"}]]
    }

    # Take the lowest fall through 1 as the crossover and the worst of all crossings as the margin
    set crossover ""
    set margin ""
    foreach crossing $crossings {
        lassign $crossing frequency phase direction
        if {$direction eq "falling" && $crossover eq ""} {
            set crossover $frequency
        }
        if {$margin eq "" || $phase < $margin} {
            set margin $phase
        }
    }
    if {$crossover eq ""} {
        return [dict create state above]
    }
    return [dict create state crossed crossover $crossover margin $margin crossings [llength $crossings]]
}

# Return a case's crossover and margin, printing its log line
proc ::loop::report {name assessment} {
    switch -- [dict get $assessment state] {
        below {
            puts "loop: $name never reaches a loop gain of 1 over the sweep, margin counted as 0 deg"
            return {0.0 0.0}
        }
        above {
            puts "loop: $name stays above a loop gain of 1 through the end of the sweep, margin counted as 0 deg"
            return {0.0 0.0}
        }
        regenerative {
            puts "loop: $name has a loop gain of 1 or more with the wrong sign at the lowest frequency, margin counted as 0 deg"
            return {0.0 0.0}
        }
    }
    set crossover [dict get $assessment crossover]
    set margin [dict get $assessment margin]
    set line [format "loop: %s crossover %.1f MHz, margin %.1f deg" $name [expr {$crossover / 1e6}] $margin]
    if {[dict get $assessment crossings] > 1} {
        append line " (worst of [dict get $assessment crossings] crossings)"
    }
    puts $line
    return [list $crossover $margin]
}

proc ::loop::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }

    # Assess every case before printing any figure
    set results {}
    foreach name {dm_mid dm_high dm_low dm_gate cm_mid cm_high cm_low cm_sample} {
        set rows [read_record [file join $::env(SIGNOFF_DIR) $name.txt] {vv iv vi ii}]
        dict set results $name [report $name [assess [tian $rows]]]
    }

    # Take the least over the output points and over both phases
    set least {}
    foreach {key names} {dm {dm_mid dm_high dm_low} hold {cm_mid cm_high cm_low} sample {cm_sample}} {
        foreach name $names {
            lassign [dict get $results $name] crossover margin
            foreach item [list ${key}_margin ${key}_crossover] value [list $margin $crossover] {
                if {![dict exists $least $item] || $value < [dict get $least $item]} {
                    dict set least $item $value
                }
            }
        }
    }
    set hold [dict get $least hold_margin]
    set sample [dict get $least sample_margin]
    puts [format "loop: common mode least %.1f deg in the hold phase and %.1f deg in the sample phase" $hold $sample]

    # Compare the gate probe with the output probe at the same point
    set gate [lindex [dict get $results dm_gate] 1]
    set output [lindex [dict get $results dm_mid] 1]
    puts [format "loop: dm_gate margin %.2f deg against %.2f deg for dm_mid, a difference of %.2f deg" \
        $gate $output [expr {$gate - $output}]]

    puts [format "phase_margin_deg = %.6g" [dict get $least dm_margin]]
    puts [format "cm_phase_margin_deg = %.6g" [expr {min($hold, $sample)}]]
    puts [format "loop_ugf_mhz = %.6g" [expr {[dict get $least dm_crossover] / 1e6}]]
    puts [format "loop_gate_pm_deg = %.6g" $gate]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "loop_figures.tcl"} {
    if {[catch {::loop::main} message]} {
        puts stderr "loop_figures: $message"
        exit 1
    }
}
