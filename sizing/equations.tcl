# Sizing equations

namespace eval ::sizing {
    variable boltzmann 1.380649e-23
}

proc ::sizing::number {name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
        error "$name: '$value' is not a number"
    }
    return $value
}

proc ::sizing::positive {name value} {
    number $name $value
    if {$value <= 0} {
        error "$name: $value must be above zero"
    }
    return $value
}

proc ::sizing::bits_of {bits} {
    if {![string is integer -strict $bits] || $bits <= 0} {
        error "bits: '$bits' must be a whole number above zero"
    }
    return $bits
}

# Return the kT/C bound on Cs, 12 kT 2^(2N) / V_FS^2
proc ::sizing::ktc_bound {bits full_scale kelvin} {
    variable boltzmann
    bits_of $bits
    positive full_scale $full_scale
    positive kelvin $kelvin
    return [expr {12.0 * $boltzmann * $kelvin * pow(2, 2 * $bits) / ($full_scale * $full_scale)}]
}

proc ::sizing::beta {cs cin} {
    positive cs $cs
    if {$cin < 0} {
        error "cin: $cin can't be negative"
    }
    return [expr {$cs / ($cs + $cin)}]
}

# Return the gain that the paper asks for, 2^(N+1) / beta, in dB
proc ::sizing::gain_needed_db {bits beta} {
    bits_of $bits
    positive beta $beta
    return [expr {20.0 * log10(pow(2, $bits + 1) / $beta)}]
}

# Return the differential load seen in hold, with Cd counted twice and the drawn loads on each output once
proc ::sizing::effective_load {load cd cs beta wiring drawn} {
    return [expr {$load + 2.0 * $cd + $cs * (1.0 - $beta) + $wiring + $drawn}]
}

proc ::sizing::excess_factor {gamma_in gm_in gamma_source gm_source gamma_sink gm_sink} {
    positive gm_in $gm_in
    return [expr {$gamma_in + ($gamma_source * $gm_source + $gamma_sink * $gm_sink) / $gm_in}]
}

# Return the three noise variances at the output, differential, in V^2
proc ::sizing::noise_terms {kelvin beta cs factor cleff r4 unity} {
    variable boltzmann
    set kt [expr {$boltzmann * $kelvin}]
    set sampled [expr {2.0 * $kt / ($beta * $cs)}]
    set ota [expr {2.0 * $kt * $factor / ($beta * $cleff)}]

    # Count both flip switches over the loop's noise bandwidth, pi/2 times its unity-gain frequency
    set switch [expr {2.0 * 4.0 * $kt * $r4 * acos(-1) / 2.0 * $unity}]
    return [list $sampled $ota $switch]
}

# Return the paper's hold time constant, (CL Cin + CL Cs + Cs Cin) / (gm Cs)
proc ::sizing::hold_tau_paper {load cin cs gm} {
    positive gm $gm
    positive cs $cs
    return [expr {($load * $cin + $load * $cs + $cs * $cin) / ($gm * $cs)}]
}

# Return the slew time and the whole settling time of a step, slewing at half the tail on each side
proc ::sizing::settle_time {step tail cleff tau error} {
    positive tail $tail
    positive tau $tau
    positive error $error
    set rate [expr {0.5 * $tail / $cleff}]
    set linear_from [expr {$rate * $tau}]
    if {$step <= $linear_from} {
        return [list 0.0 [expr {$tau * log(1.0 / $error)}]]
    }
    set slew [expr {($step - $linear_from) / $rate}]
    set linear [expr {$tau * log($linear_from / ($error * $step))}]
    return [list $slew [expr {$slew + $linear}]]
}

# Return the closed loop of T(s) = gain / (s (1 + s / pole)) that crosses 1 at the crossover, in Hz, with the margin in degrees
proc ::sizing::two_pole_loop {crossover margin} {
    positive "loop crossover" $crossover
    number "loop margin" $margin
    if {$margin <= 0 || $margin >= 90} {
        error "loop margin: $margin must be between 0 and 90 degrees"
    }
    set unity [expr {2.0 * acos(-1) * $crossover}]
    set pole [expr {$unity * tan($margin * acos(-1) / 180.0)}]
    set gain [expr {$unity * hypot(1.0, $unity / $pole)}]
    set natural [expr {sqrt($gain * $pole)}]
    set decay [expr {$pole / 2.0}]
    return [dict create gain $gain pole $pole natural $natural decay $decay \
        split [expr {$decay * $decay - $natural * $natural}]]
}

# Return the error left at a time after a unit step, as a fraction of the step
proc ::sizing::two_pole_error {loop time} {
    set decay [dict get $loop decay]
    set split [dict get $loop split]
    if {$split < 0} {
        set ring [expr {sqrt(-$split)}]
        return [expr {exp(-$decay * $time) * (cos($ring * $time) + $decay * sin($ring * $time) / $ring)}]
    }
    if {$split > 0} {
        set spread [expr {sqrt($split)}]
        set slow [expr {$decay - $spread}]
        set fast [expr {$decay + $spread}]
        return [expr {($fast * exp(-$slow * $time) - $slow * exp(-$fast * $time)) / (2.0 * $spread)}]
    }
    return [expr {exp(-$decay * $time) * (1.0 + $decay * $time)}]
}

# Return the steepest slope of the unit step response, in 1/s
proc ::sizing::two_pole_slope {loop} {
    set decay [dict get $loop decay]
    set split [dict get $loop split]
    set square [expr {pow([dict get $loop natural], 2)}]
    if {$split < 0} {
        set ring [expr {sqrt(-$split)}]
        set time [expr {atan2($ring, $decay) / $ring}]
        return [expr {$square * exp(-$decay * $time) * sin($ring * $time) / $ring}]
    }
    if {$split > 0} {
        set spread [expr {sqrt($split)}]
        set time [expr {0.5 * log(($decay + $spread) / ($decay - $spread)) / $spread}]
        return [expr {$square * exp(-$decay * $time) * sinh($spread * $time) / $spread}]
    }
    return [expr {$square * exp(-1.0) / $decay}]
}

# Return the last time that the error of a unit step leaves the band of the given fraction
proc ::sizing::two_pole_settle {loop error} {
    positive error $error
    if {$error >= 1} {
        return 0.0
    }
    set decay [dict get $loop decay]
    set split [dict get $loop split]

    # Bracket the last exit between the last ringing peak that reaches the band and the next zero
    if {$split < 0} {
        set ring [expr {sqrt(-$split)}]
        set half [expr {acos(-1) / $ring}]
        set peaks [expr {int(floor(log(1.0 / $error) / ($decay * $half)))}]
        set low [expr {$peaks * $half}]
        set high [expr {$low + (acos(-1) - atan2($ring, $decay)) / $ring}]
    } else {
        set low 0.0
        set high [expr {1.0 / $decay}]
        while {[two_pole_error $loop $high] >= $error} {
            set high [expr {2.0 * $high}]
        }
    }

    # Bisect for the edge of the band
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {abs([two_pole_error $loop $middle]) >= $error} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# Return the slew time and the whole settling time of a step through a two-pole loop
# The linear phase starts where the step response's steepest slope falls to the slew rate, which for
# one pole is the rate times tau.
proc ::sizing::settle_time_two_pole {step tail cleff loop error} {
    positive tail $tail
    positive error $error
    set rate [expr {0.5 * $tail / $cleff}]
    set linear_from [expr {$rate / [two_pole_slope $loop]}]
    if {$step <= $linear_from} {
        return [list 0.0 [two_pole_settle $loop $error]]
    }
    set slew [expr {($step - $linear_from) / $rate}]
    set linear [two_pole_settle $loop [expr {$error * $step / $linear_from}]]
    return [list $slew [expr {$slew + $linear}]]
}

# Return the drop in gain when one side's cascode gm/gds falls from before to after
proc ::sizing::halved_drop_db {r_side r_other before after} {
    set k [expr {double($after) / $before}]
    set r_new [expr {$r_side * $k}]
    set old [expr {$r_side * $r_other / ($r_side + $r_other)}]
    set new [expr {$r_new * $r_other / ($r_new + $r_other)}]
    return [expr {20.0 * log10($old / $new)}]
}

# Keep a level to the microvolt, so that a stack at exactly its limit still fits
proc ::sizing::microvolts {value} {
    return [expr {round($value * 1e6) / 1e6}]
}

# Return a stack's height above its rail, from the reference's drop, the cascode's Vdsat, the margin and the CM error
proc ::sizing::stack_height {drop vdsat margin error} {
    foreach name {drop vdsat margin error} {
        number "stack $name" [set $name]
    }
    return [microvolts [expr {$drop + $vdsat + $margin + $error}]]
}

# Return Vds - Vdsat of the sink, source and both cascodes with one output at the given level
proc ::sizing::saturation_margins {vdd output vrefn vrefp vdsat} {
    foreach name {vdd output vrefn vrefp} {
        number $name [set $name]
    }
    foreach device {sink source ncascode pcascode} {
        if {![dict exists $vdsat $device]} {
            error "saturation: no Vdsat for $device"
        }
        positive "Vdsat of $device" [dict get $vdsat $device]
    }
    return [dict create \
        sink [microvolts [expr {$vrefn - [dict get $vdsat sink]}]] \
        source [microvolts [expr {$vdd - $vrefp - [dict get $vdsat source]}]] \
        ncascode [microvolts [expr {$output - $vrefn - [dict get $vdsat ncascode]}]] \
        pcascode [microvolts [expr {$vrefp - $output - [dict get $vdsat pcascode]}]]]
}

# Pick the least margin over corners, swing ends and devices, as corner, end, device and value
proc ::sizing::least_margin {margins} {
    set least ""
    dict for {corner ends} $margins {
        dict for {end devices} $ends {
            dict for {device value} $devices {
                if {$least eq "" || $value < [lindex $least 3]} {
                    set least [list $corner $end $device $value]
                }
            }
        }
    }
    if {$least eq ""} {
        error "saturation: no margins to pick from"
    }
    return $least
}

# Add up the named capacitances of one finger and scale them to all fingers
proc ::sizing::finger_sum {what record quantities fingers} {
    set total 0.0
    foreach quantity $quantities {
        if {![dict exists $record $quantity]} {
            error "$what: no $quantity in the device record"
        }
        set total [expr {$total + [number "$what $quantity" [dict get $record $quantity]]}]
    }
    return [expr {$total * [positive fingers $fingers]}]
}

# Return a switch device's on-state load, its whole gate capacitance and both junctions
proc ::sizing::switch_load {record fingers} {
    return [finger_sum switch $record {cgg cgso cgdo capbd capbs} $fingers]
}

# Return a cascode's drain load
# ngspice's cdd is the intrinsic part alone, so the overlap and the junction are added to it.
proc ::sizing::drain_load {record fingers} {
    return [finger_sum drain $record {cdd cgdo capbd} $fingers]
}

# Return the cut in Cd, half of what the drawn loads add on each side, since Cd counts twice
proc ::sizing::cd_cut {drawn} {
    number "drawn load" $drawn
    if {$drawn < 0} {
        error "drawn load: $drawn can't be negative"
    }
    return [expr {$drawn / 2.0}]
}

# Fail when the parameter file's Cd is more than the tolerance away from the computed one
proc ::sizing::check_cd {cd computed tolerance} {
    positive cd $cd
    positive "computed Cd" $computed
    set apart [expr {round(abs($cd - $computed) * 1e18)}]
    if {$apart > round($tolerance * 1e18)} {
        error [format "cd in sizing/params.tcl is %.3f pF, but Cd less the cut is %.3f pF, %.0f fF apart, so set cd to %.3fe-12" \
            [expr {$cd * 1e12}] [expr {$computed * 1e12}] [expr {$apart / 1e3}] [expr {$computed * 1e12}]]
    }
    return $computed
}
