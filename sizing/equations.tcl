# Sizing equations

namespace eval ::sizing {
    variable boltzmann 1.380649e-23
}

proc ::sizing::positive {name value} {
    if {![string is double -strict $value]} {
        error "$name: '$value' is not a number"
    }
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

# Return the differential load seen in hold, with Cd counted twice
proc ::sizing::effective_load {load cd cs beta wiring} {
    return [expr {$load + 2.0 * $cd + $cs * (1.0 - $beta) + $wiring}]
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

# Return the drop in gain when one side's cascode gm/gds falls from before to after
proc ::sizing::halved_drop_db {r_side r_other before after} {
    set k [expr {double($after) / $before}]
    set r_new [expr {$r_side * $k}]
    set old [expr {$r_side * $r_other / ($r_side + $r_other)}]
    set new [expr {$r_new * $r_other / ($r_new + $r_other)}]
    return [expr {20.0 * log10($old / $new)}]
}
