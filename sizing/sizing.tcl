# Sample-and-hold sizing

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here equations.tcl]
source [file join $here devices.tcl]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# Return a parameter, failing with its name when it is missing
proc ::sizing::param {params key} {
    if {![dict exists $params $key]} {
        error "parameter $key is missing from the sizing file"
    }
    return [dict get $params $key]
}

# Pick the worst corner of a figure, the greatest or the least
proc ::sizing::worst {values sense} {
    set best ""
    dict for {corner value} $values {
        if {$best eq "" || ($sense eq "max" && $value > [lindex $best 1]) || ($sense eq "min" && $value < [lindex $best 1])} {
            set best [list $corner $value]
        }
    }
    return $best
}

# Work out every figure at one corner from its device results
proc ::sizing::corner_figures {params corner devices} {
    variable boltzmann
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    set kt [expr {$boltzmann * $kelvin}]
    foreach key {bits vdd full_scale swing load cs cd parasitic wiring r4 hold_time clock_delay settle_error tail source booster_gain_db} {
        set $key [param $params $key]
    }
    positive full_scale $full_scale
    bits_of $bits
    set device_params [param $params devices]
    foreach name {input pinput source sink ncascode nhalved pcascode} {
        if {![dict exists $devices $name]} {
            error "no device result for $name"
        }
        set fingers [dict get $device_params $name fingers]
        set d [dict get $devices $name]
        set gm($name) [expr {[dict get $d gm] * $fingers}]
        set gds($name) [expr {[dict get $d gds] * $fingers}]
        set gamma($name) [expr {[dict get $d sid] / (4.0 * $kt * [dict get $d gm])}]
        set gain($name) [expr {[dict get $d gm] / [dict get $d gds]}]
        set cgg($name) [expr {abs([dict get $d cgg]) * $fingers}]
        set vdsat($name) [dict get $d vdsat]
    }

    # Stack both cascodes on the references at both ends of the swing
    foreach key {common_mode cm_error sat_margin} {
        set $key [param $params $key]
    }
    set vrefn [dict get $devices sink reference]
    set vrefp [dict get $devices source reference]
    set nstack [stack_height $vrefn $vdsat(ncascode) $sat_margin $cm_error]
    set pstack [stack_height [expr {$vdd - $vrefp}] $vdsat(pcascode) $sat_margin $cm_error]
    set ends [dict create \
        low [expr {$common_mode - $swing - $cm_error}] \
        high [expr {$common_mode + $swing + $cm_error}]]
    set margins [dict map {end output} $ends {
        saturation_margins $vdd $output $vrefn $vrefp [array get vdsat]
    }]

    # Count the loads that the drawn circuit adds on each output
    set mim [mim_factor [dict get $corner cap]]
    foreach name {s4n s4p} {
        if {![dict exists $devices $name]} {
            error "no device result for $name"
        }
    }
    set s4_load [expr {[switch_load [dict get $devices s4n] [dict get $device_params s4n fingers]] \
        + [switch_load [dict get $devices s4p] [dict get $device_params s4p fingers]]}]
    set ndrain [drain_load [dict get $devices ncascode] [dict get $device_params ncascode fingers]]
    set pdrain [drain_load [dict get $devices pcascode] [dict get $device_params pcascode fingers]]
    set cc_c [expr {[param $params cc] * $mim}]
    set drawn [expr {$s4_load + [param $params plate] + $ndrain + $pdrain + $cc_c}]

    set cs_c [expr {$cs * $mim}]
    set cd_c [expr {$cd * $mim}]
    # Take the OTA's own input capacitance and noise factor where ota_op has measured them
    set name [dict get $corner name]
    set measured_cin [measured $params input_capacitance $name]
    set input_c [expr {$measured_cin eq "" ? $cgg(input) : $measured_cin}]
    set cin [expr {$input_c + $parasitic}]
    set b [beta $cs_c $cin]
    set cleff [effective_load $load $cd_c $cs_c $b $wiring $drawn]

    # Noise factor of both input types; the pfet input folds its current through the nfet sinks
    set factor [excess_factor $gamma(input) $gm(input) $gamma(source) $gm(source) $gamma(sink) $gm(sink)]
    set sink_current [expr {$source - $tail / 2.0}]
    set factor_p [excess_factor $gamma(pinput) $gm(pinput) \
        $gamma(sink) [expr {$gm(sink) * $source / $sink_current}] \
        $gamma(source) [expr {$gm(source) * $sink_current / $source}]]

    set measured_factor [measured $params noise_factor $name]
    set factor_used [expr {$measured_factor eq "" ? $factor : $measured_factor}]

    set unity [expr {$b * $gm(input) / (2.0 * acos(-1) * $cleff)}]
    lassign [noise_terms $kelvin $b $cs_c $factor_used $cleff $r4 $unity] sampled ota switch
    set total [expr {sqrt($sampled + $ota + $switch)}]

    # Gain from the boosted cascodes, and what halving the nfet cascode's length takes off
    set boost [expr {pow(10, $booster_gain_db / 20.0)}]
    set r_n [expr {$boost * $gain(ncascode) / $gds(sink)}]
    set r_p [expr {$boost * $gain(pcascode) / ($gds(source) + $gds(input))}]
    set rout [expr {$r_n * $r_p / ($r_n + $r_p)}]
    set a0 [expr {20.0 * log10($gm(input) * $rout)}]
    set drop [halved_drop_db $r_n $r_p $gain(ncascode) $gain(nhalved)]

    set tau [expr {$cleff / ($b * $gm(input))}]
    set tau_paper [hold_tau_paper [expr {$load + 2.0 * $cd_c + $wiring + $drawn}] $cin $cs_c $gm(input)]
    lassign [settle_time $swing $tail $cleff $tau $settle_error] slew settle
    set settle_single $settle
    set available [expr {$hold_time - $clock_delay}]

    # Settle through a two-pole loop where the loop bench has measured its crossover and margin
    set loop_figures {}
    set measured_loop [measured_loop $params $name]
    if {$measured_loop ne ""} {
        lassign $measured_loop crossover margin
        set loop [two_pole_loop $crossover $margin]
        lassign [settle_time_two_pole $swing $tail $cleff $loop $settle_error] slew settle
        set loop_figures [dict create loop_crossover $crossover loop_margin $margin \
            linear_two [two_pole_settle $loop $settle_error]]
    }

    # Set both models beside the transient where ota_settle has run at this corner
    set transient_figures {}
    set transient [measured_settle $params $name]
    if {$transient ne ""} {
        set transient_figures [dict create transient $transient single_ratio [settle_ratio $settle_single $transient]]
        if {$measured_loop ne ""} {
            dict set transient_figures two_ratio [settle_ratio $settle $transient]
        }
    }

    # Find the least gm at this tail, and the least tail at this gm, that settle in the time left
    set low [expr {$gm(input) / 100.0}]
    set high [expr {$gm(input) * 100.0}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set trial [expr {$cleff / ($b * $middle)}]
        if {[lindex [settle_time $swing $tail $cleff $trial $settle_error] 1] > $available} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set gm_needed $high
    set low [expr {$tail / 100.0}]
    set high [expr {$tail * 100.0}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [settle_time $swing $middle $cleff $tau $settle_error] 1] > $available} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set r_sample [expr {[param $params r_s1] + [param $params r_s2]}]
    set tau_sample [expr {$r_sample * $cs_c}]
    set sample_tau_max [param $params tau_sample_max]

    return [dict create \
        kelvin $kelvin cs $cs_c cd $cd_c cin $cin beta $b cleff $cleff \
        gamma_input $gamma(input) gamma_pinput $gamma(pinput) gamma_source $gamma(source) gamma_sink $gamma(sink) \
        gm_input $gm(input) gm_pinput $gm(pinput) factor $factor factor_p $factor_p factor_used $factor_used \
        input_c $input_c \
        vdsat_source $vdsat(source) vdsat_sink $vdsat(sink) vdsat_ncascode $vdsat(ncascode) vdsat_pcascode $vdsat(pcascode) \
        vrefn $vrefn vrefp $vrefp nstack $nstack pstack $pstack ends $ends margins $margins \
        s4_load $s4_load drains [expr {$ndrain + $pdrain}] cc $cc_c drawn $drawn \
        sampled [expr {sqrt($sampled)}] ota [expr {sqrt($ota)}] switch [expr {sqrt($switch)}] total $total \
        unity $unity gain_needed [gain_needed_db $bits $b] a0 $a0 \
        cascode_gain $gain(ncascode) halved_gain $gain(nhalved) drop $drop \
        tau $tau tau_paper $tau_paper seven_tau [expr {7.0 * $tau}] \
        linear_settle [expr {log(1.0 / $settle_error) * $tau}] slew $slew settle $settle settle_single $settle_single \
        available $available gm_needed $gm_needed tail_needed $high \
        gm_per_id [expr {[dict get $devices input gm] / [dict get $devices input id]}] \
        tau_sample $tau_sample r_sample_allowed [expr {$sample_tau_max / $cs_c}] \
        row_margin [expr {[param $params gain_min_db] - [gain_needed_db $bits $b]}] \
        {*}$loop_figures {*}$transient_figures]
}

# Return a figure that a bench measured at a corner, or nothing where none is given
proc ::sizing::measured {params key corner} {
    if {![dict exists $params measured $key]} {
        return ""
    }
    set values [dict get $params measured $key]
    if {[catch {dict size $values}]} {
        error "measured $key: '$values' is not a list of corners and values"
    }
    if {![dict exists $values $corner]} {
        error "measured $key has no value for $corner"
    }
    set value [dict get $values $corner]
    positive "measured $key at $corner" $value
    return $value
}

# Return the loop crossover in Hz and the margin in degrees that the loop bench measured at a corner, or nothing
proc ::sizing::measured_loop {params corner} {
    set crossover [measured $params loop_crossover $corner]
    set margin [measured $params loop_margin $corner]
    if {$crossover eq "" && $margin eq ""} {
        return ""
    }
    if {$crossover eq ""} {
        error "measured loop_margin is given without loop_crossover"
    }
    if {$margin eq ""} {
        error "measured loop_crossover is given without loop_margin"
    }
    if {$margin >= 90} {
        error "measured loop_margin at $corner: $margin must be under 90 degrees"
    }
    return [list [expr {$crossover * 1e6}] $margin]
}

# Return the settling time in s that ota_settle measured at a corner, or nothing where no run gave one
proc ::sizing::measured_settle {params corner} {
    if {![dict exists $params measured ota_settle]} {
        return ""
    }
    set values [dict get $params measured ota_settle]
    if {[catch {dict size $values}]} {
        error "measured ota_settle: '$values' is not a list of corners and values"
    }
    if {![dict exists $values $corner]} {
        return ""
    }
    return [expr {[positive "measured ota_settle at $corner" [dict get $values $corner]] * 1e-9}]
}

# Return a model's settling time over the transient's
proc ::sizing::settle_ratio {model transient} {
    positive "model settling" $model
    positive "transient settling" $transient
    return [expr {double($model) / $transient}]
}

# Build the corner table's rows of the transient and each model's ratio to it, "no run" where it is missing
proc ::sizing::transient_rows {figures names} {
    set rows [list \
        {"settling, ota_settle on the extracted cells (ns)" transient 1e9 2} \
        {"one pole over the transient" single_ratio 1 2}]
    if {[dict exists [lindex [dict values $figures] 0] loop_margin]} {
        lappend rows {"two poles over the transient" two_ratio 1 2}
    }
    set table {}
    foreach entry $rows {
        lassign $entry label key scale digits
        set row [list $label]
        foreach name $names {
            if {[dict exists $figures $name $key]} {
                lappend row [format %.${digits}f [expr {[dict get $figures $name $key] * $scale}]]
            } else {
                lappend row "no run"
            }
        }
        lappend table $row
    }
    return $table
}

# Pick the corner with the least time left after settling, as corner, settling time and time allowed
proc ::sizing::tightest_settle {figures} {
    set tightest ""
    dict for {corner f} $figures {
        set left [expr {[dict get $f available] - [dict get $f settle]}]
        if {$tightest eq "" || $left < [lindex $tightest 3]} {
            set tightest [list $corner [dict get $f settle] [dict get $f available] $left]
        }
    }
    if {$tightest eq ""} {
        error "settling: no corners to pick from"
    }
    return [lrange $tightest 0 2]
}

# Cut Cd by half of the drawn loads at tt, and hold the parameter file to the result
proc ::sizing::cd_point {params figures} {
    if {![dict exists $figures tt]} {
        error "no tt corner to cut Cd at"
    }
    set bare [param $params cd_bare]
    set cut [cd_cut [dict get $figures tt drawn]]
    set computed [expr {$bare - $cut}]
    check_cd [param $params cd] $computed [param $params cd_tolerance]
    return [dict create bare $bare cut $cut computed $computed]
}

# Sum the planned supply current
proc ::sizing::current_budget {params} {
    set total [expr {2.0 * [param $params source]}]
    foreach key {boosters cmfb bias clock} {
        set total [expr {$total + [param $params $key]}]
    }
    return $total
}

# Add the clock's planned current to the OTA's worst measured current, and say where it is
proc ::sizing::measured_current {params} {
    set values {}
    dict for {corner value} [dict get $params measured ota_current] {
        dict set values $corner [positive "measured ota_current at $corner" $value]
    }
    if {![dict size $values]} {
        error "measured ota_current holds no corner"
    }
    lassign [worst $values max] where current
    return [list $where [expr {$current + [param $params clock]}]]
}

proc ::sizing::status {value sense limit} {
    if {($sense eq "max" && $value <= $limit) || ($sense eq "min" && $value >= $limit)} {
        return met
    }
    return miss
}

# Build the table rows: quantity, value, where, limit, status, paper
proc ::sizing::table {params figures} {
    set rows {}
    set bits [param $params bits]
    set full_scale [param $params full_scale]
    lappend rows [list "kT/C bound on Cs at 300 K (fF)" [format %.1f [expr {1e15 * [ktc_bound $bits $full_scale 300]}]] "" "" "" "1200 quoted, [format %.1f [expr {1e15 * [ktc_bound $bits 1.2 300]}]] by its formula"]
    lappend rows [list "kT/C bound on Cs at 398 K (fF)" [format %.1f [expr {1e15 * [ktc_bound $bits $full_scale 398]}]] "" "" "" ""]
    lappend rows [list "Cs per side (pF)" [format %.2f [expr {1e12 * [param $params cs]}]] "nominal" "" "" "1.5"]

    # Corner figures, each at its worst corner
    set two_pole [dict exists [lindex [dict values $figures] 0] loop_margin]
    foreach {label key sense scale digits limit paper} {
        "beta" beta min 1 3 "" ""
        "CLeff (pF)" cleff max 1e12 2 "" ""
        "S4 on at 0.9 V, whole switch (pF)" s4_load max 1e12 3 "" ""
        "cascode drains, nfet and pfet (pF)" drains max 1e12 3 "" ""
        "drawn loads on each output (pF)" drawn max 1e12 3 "" ""
        "gain that 2^(N+1)/beta asks (dB)" gain_needed max 1 1 "" ""
        "70 dB row above what 2^(N+1)/beta asks (dB)" row_margin min 1 1 "" ""
        "sampling time constant (Ron1 + Ron2) Cs (ns)" tau_sample max 1e9 3 0.9 ""
        "Ron1 + Ron2 that 0.9 ns allows (ohm)" r_sample_allowed min 1 0 "" ""
        "estimated boosted DC gain (dB)" a0 min 1 1 70 "78"
        "F, nfet_01v8_lvt input" factor max 1 2 "" ""
        "F, pfet_01v8 input" factor_p max 1 2 "" ""
        "F in the noise terms, measured by ota_op" factor_used max 1 2 "" ""
        "OTA input capacitance a side, measured by ota_op (fF)" input_c max 1e15 1 "" ""
        "sampled noise (uVrms)" sampled max 1e6 1 "" ""
        "OTA hold-phase noise (uVrms)" ota max 1e6 1 "" ""
        "S4 noise (uVrms)" switch max 1e6 1 "" ""
        "total noise (uVrms)" total max 1e6 1 150 ""
        "hold time constant (ns)" tau max 1e9 3 "" ""
        "hold time constant by the paper's formula (ns)" tau_paper max 1e9 3 "" ""
        "7 tau, the paper's rule (ns)" seven_tau max 1e9 2 "" ""
        "ln(2000) tau (ns)" linear_settle max 1e9 2 "" ""
        "slewing at half the tail a side (ns)" slew max 1e9 2 "" ""
        "settling to 0.05%, one pole (ns)" settle_single max 1e9 2 "" ""
        "loop crossover, measured by loop (MHz)" loop_crossover min 1e-6 1 "" ""
        "loop phase margin, measured by loop (deg)" loop_margin min 1 1 "" ""
        "linear settling to 0.05%, two poles (ns)" linear_two max 1e9 2 "" ""
        "settling to 0.05%, two poles (ns)" settle max 1e9 2 available ""
        "least gm that settles in time (mS)" gm_needed max 1e3 2 "" ""
        "gm of each input device (mS)" gm_input min 1e3 2 "" ""
        "gm/Id of the input devices (1/V)" gm_per_id min 1 1 "" ""
        "least tail that settles in time (mA)" tail_needed max 1e3 2 "" ""
        "closed-loop bandwidth (MHz)" unity min 1e-6 0 "" "390 GBW"
        "halved nfet cascode, gain drop (dB)" drop min 1 1 "" ""
    } {
        # Give the single-pole settling alone where the loop bench has measured no loop
        if {!$two_pole && $key in {settle_single loop_crossover loop_margin linear_two}} {
            continue
        }
        if {!$two_pole && $key eq "settle"} {
            set label "settling to 0.05%, one pole (ns)"
        }

        set values {}
        dict for {corner f} $figures {
            dict set values $corner [dict get $f $key]
        }
        lassign [worst $values $sense] where value
        set limit_text ""
        set state ""
        if {$limit eq "available"} {
            lassign [tightest_settle $figures] where value allowed
            set limit_text [format "at most %.2f" [expr {$allowed * 1e9}]]
            set state [status $value max $allowed]
        } elseif {$limit ne ""} {
            set limit_text [expr {$sense eq "max" ? "at most $limit" : "at least $limit"}]
            set state [status [expr {$value * $scale}] $sense $limit]
        }
        lappend rows [list $label [format %.${digits}f [expr {$value * $scale}]] $where $limit_text $state $paper]
    }

    # Cd and its cut
    set point [cd_point $params $figures]
    foreach {label key} {
        "Cd before the drawn loads (pF)" bare
        "cut, half the drawn loads at tt (pF)" cut
        "Cd less the cut (pF)" computed
    } {
        lappend rows [list $label [format %.3f [expr {[dict get $point $key] * 1e12}]] "nominal" "" "" ""]
    }
    set tolerance [format %.0f [expr {[param $params cd_tolerance] * 1e15}]]
    lappend rows [list "Cd in sizing/params.tcl (pF)" [format %.3f [expr {[param $params cd] * 1e12}]] "nominal" \
        "within $tolerance fF of Cd less the cut" met ""]

    # Stacks and saturation at both ends of the swing
    set common_mode [param $params common_mode]
    set swing [param $params swing]
    set allowance [format %.0f [expr {([param $params sat_margin] + [param $params cm_error]) * 1e3}]]
    foreach {label key headroom} [list \
        "nfet stack, VREFN + Vdsat + $allowance mV (V)" nstack [expr {$common_mode - $swing}] \
        "pfet stack, VDD - VREFP + Vdsat + $allowance mV (V)" pstack [expr {[param $params vdd] - $common_mode - $swing}]] {
        lassign [worst [dict map {c f} $figures {dict get $f $key}] max] where value
        set headroom [microvolts $headroom]
        lappend rows [list $label [format %.3f $value] $where [format "at most %.3f" $headroom] [status $value max $headroom] ""]
    }
    lassign [least_margin [dict map {c f} $figures {dict get $f margins}]] where end device value
    set names {sink sink source source ncascode "nfet cascode" pcascode "pfet cascode"}
    set place "at [format %.2f [dict get [dict get $figures $where] ends $end]] V"
    if {$device in {sink source}} {
        set place "at either end"
    }
    set limit [param $params sat_margin]
    lappend rows [list "least Vds - Vdsat, outputs at both ends of the swing (mV)" [format %.1f [expr {$value * 1e3}]] \
        "$where, [dict get $names $device] $place" "at least [format %.0f [expr {$limit * 1e3}]]" \
        [status $value min $limit] ""]

    # Gain margin against the halved-length fault
    set a0 [worst [dict map {c f} $figures {dict get $f a0}] min]
    set drop [worst [dict map {c f} $figures {dict get $f drop}] min]
    set margin [expr {[lindex $a0 1] - 70.0}]
    set caught [expr {[lindex $drop 1] > $margin ? "caught" : "not caught, a listed miss"}]
    lappend rows [list "worst gain margin over 70 dB (dB)" [format %.1f $margin] [lindex $a0 0] "" "" ""]
    lappend rows [list "halved cascode fault on ota_gain" $caught "" "" "" ""]

    # Current and folding ratio
    set current [current_budget $params]
    set limit [param $params current_limit]
    lappend rows [list "supply current (mA)" [format %.2f [expr {$current * 1e3}]] "plan" "at most [expr {$limit * 1e3}]" [status $current max $limit] "6.5 mW at 1.2 V"]
    if {[dict exists $params measured ota_current]} {
        lassign [measured_current $params] where current
        lappend rows [list "supply current, OTA measured by ota_op plus clock (mA)" [format %.2f [expr {$current * 1e3}]] $where "at most [expr {$limit * 1e3}]" [status $current max $limit] ""]
    }
    set ratio [expr {[param $params source] / double([param $params tail])}]
    lappend rows [list "folding source over tail" [format %.2f $ratio] "plan" "at least [param $params fold_ratio_min]" [status $ratio min [param $params fold_ratio_min]] ""]

    # Choose the input pair by its worst noise factor
    set nfet [lindex [worst [dict map {c f} $figures {dict get $f factor}] max] 1]
    set pfet [lindex [worst [dict map {c f} $figures {dict get $f factor_p}] max] 1]
    lappend rows [list "input pair chosen" [expr {$nfet <= $pfet ? "nfet_01v8_lvt" : "pfet_01v8"}] "lower worst F" "" "" ""]
    return $rows
}

proc ::sizing::format_table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc ::sizing::main {} {
    global root sizing
    source [file join $root sizing params.tcl]
    set corners [read_corners [file join $root signoff sample_hold.limits.toml]]
    set results [run_corners $sizing $corners [file join $root build sizing]]
    set figures {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set figures $name [corner_figures $sizing $corner [dict get $results $name]]
    }
    set rows [table $sizing $figures]
    set main [format_table {Quantity Value Where Limit Status Paper} $rows]
    puts $main

    # Tabulate the noise, the stacks, the loads and the settling at each corner
    set settling {"settling, one pole (ns)" settle 1e9 2}
    if {[dict exists [lindex [dict values $figures] 0] loop_margin]} {
        set settling {
            "loop crossover (MHz)" loop_crossover 1e-6 1 "loop phase margin (deg)" loop_margin 1 1
            "settling, one pole (ns)" settle_single 1e9 2 "settling, two poles (ns)" settle 1e9 2
        }
    }
    set ends [dict get [lindex [dict values $figures] 0] ends]
    set low [format %.2f [dict get $ends low]]
    set high [format %.2f [dict get $ends high]]
    set detail {}
    foreach {label key scale digits} [list \
        "gamma, nfet_01v8_lvt input" gamma_input 1 2 "gamma, pfet_01v8 input" gamma_pinput 1 2 \
        "gamma, pfet source" gamma_source 1 2 "gamma, nfet sink" gamma_sink 1 2 \
        "F, nfet input" factor 1 2 "F, pfet input" factor_p 1 2 \
        "source Vdsat (V)" vdsat_source 1 3 "sink Vdsat (V)" vdsat_sink 1 3 \
        "nfet cascode Vdsat (V)" vdsat_ncascode 1 3 "pfet cascode Vdsat (V)" vdsat_pcascode 1 3 \
        "VREFN (V)" vrefn 1 3 "VREFP (V)" vrefp 1 3 \
        "nfet stack (V)" nstack 1 3 "pfet stack (V)" pstack 1 3 \
        "sink Vds - Vdsat, either end (mV)" {margins low sink} 1e3 1 \
        "source Vds - Vdsat, either end (mV)" {margins low source} 1e3 1 \
        "nfet cascode Vds - Vdsat, outputs at $low V (mV)" {margins low ncascode} 1e3 1 \
        "nfet cascode Vds - Vdsat, outputs at $high V (mV)" {margins high ncascode} 1e3 1 \
        "pfet cascode Vds - Vdsat, outputs at $low V (mV)" {margins low pcascode} 1e3 1 \
        "pfet cascode Vds - Vdsat, outputs at $high V (mV)" {margins high pcascode} 1e3 1 \
        "S4 on (pF)" s4_load 1e12 3 "cascode drains (pF)" drains 1e12 3 "Cc (pF)" cc 1e12 3 \
        "drawn loads (pF)" drawn 1e12 3 "CLeff (pF)" cleff 1e12 2 \
        "input gm/Id (1/V)" gm_per_id 1 1 \
        "total noise (uVrms)" total 1e6 1 {*}$settling] {
        set row [list $label]
        foreach corner $corners {
            lappend row [format %.${digits}f [expr {[dict get $figures [dict get $corner name] {*}$key] * $scale}]]
        }
        lappend detail $row
    }
    set names [lmap corner $corners {dict get $corner name}]
    if {[dict exists $sizing measured ota_settle]} {
        lappend detail {*}[transient_rows $figures $names]
    }
    set corner_table [format_table [concat Quantity $names] $detail]
    puts "\n$corner_table"

    set path [file join $root build sizing sizing.md]
    set channel [open $path w]
    puts $channel "# Sizing\n"
    puts $channel "This page is generated by sizing/sizing.tcl from sizing/params.tcl and one-device ngspice runs at each corner of the specification. Run `make sizing` to rebuild it, and don't edit it by hand.\n"
    puts $channel "Each figure is given at its worst corner. The paper's figures are for 0.18 um at 1.2 V and 100 MS/s, and stand beside ours as a comparison only. Settling counts from CLK's falling edge, so the time left is the 9 ns less the clock delay to S4.\n"
    puts $channel "$main\n"

    # Describe the stack and load rows from the parameters
    set mv [lmap key {reference_margin sat_margin cm_error} {format %.0f [expr {[dict get $sizing $key] * 1e3}]}]
    lassign $mv reference margin error
    set pf [lmap key {plate cc} {format %.2f [expr {[dict get $sizing $key] * 1e12}]}]
    lassign $pf plate cc
    puts $channel "## Stacks\n"
    puts $channel "VREFN sits at the sink's Vdsat plus $reference mV, and VREFP at VDD less the source's Vdsat plus $reference mV. Each run reads the sink's and the source's Vdsat with the drain at a safe distance from the rail, moves the drain to the reference, and reads the rest of its figures there, including the Vdsat that the margin rows use. The cascodes' sources sit on the references and their drains at [format %.1f [dict get $sizing common_mode]] V.\n"
    puts $channel "A stack fits when the reference's drop from its rail, the cascode's Vdsat, the $margin mV of the saturation row and the $error mV of CM error that its row allows add up to no more than the distance from the rail to the end of the output swing. The margin rows take each output to $low V and $high V, the ends of the swing widened by the CM error. The boosters hold the sources' and sinks' drains on the references, so those margins are the same at either end.\n"
    puts $channel "## Drawn loads\n"
    puts $channel "CLeff counts the loads that the drawn circuit adds on each output. In hold, S4's far terminal is the Cs bottom plate, which S4 ties to the output through at most [format %.0f [dict get $sizing r4]] ohms of its own, so S4 counts whole, with all of its gate capacitance and both junctions, from runs of its two devices with the gate on and both terminals at 0.9 V. Each cascode's drain counts ngspice's cdd, which is the intrinsic part alone, with the overlap cgdo and the junction capbd. The runs give every finger of S4 and the cascodes its drain strip as the extracted rows draw it. The Cs bottom plate adds $plate pF over its metal1 shield, and the CMFB's sense capacitor Cc adds $cc pF, which scales with the MIM corner like Cs and Cd. The refresh capacitor Cr is left out, because it sits across Cc only in the sample phase, while S3 holds the outputs together, and loads neither output in hold.\n"
    puts $channel "Cd counts twice in the differential load, so it is cut by half of what the drawn loads add at tt. If cd in sizing/params.tcl is further from Cd less the cut than its row allows, the script stops and tells you the value to set.\n"
    puts $channel "## Settling\n"
    puts $channel "The one-pole figure slews at half the tail current a side until the linear step's slope falls to the slew rate, then settles with tau = CLeff / (beta gm). Where the measured entry of sizing/params.tcl gives the loop bench's crossover and phase margin at each corner, the settling row takes the hold loop as an integrator with one more pole, placed so that the loop has the measured margin at the measured crossover. Its linear phase starts where the steepest slope of its step response falls to the slew rate, and it ends when the error last leaves the 0.05% band, so a ringing peak that reaches the band counts. The least gm and the least tail that settle in time come from the one-pole figure.\n"
    if {[dict exists $sizing measured ota_settle]} {
        puts $channel "The transient row is ota_settle's settling time, a full-scale step of the worse polarity to 0.05% from S4's nfet gate crossing 0.9 V. It and the loop bench's crossover and margin come from [param $sizing designtime_run]. Each model's ratio is its settling time over the transient's, so a ratio under 1 reads short. A corner that the run did not reach says no run.\n"
    }
    puts $channel "## At each corner\n"
    puts $channel "gamma is each device's drain noise density over 4kT gm at [expr {$::sizing::noise_frequency / 1e6}] MHz. F takes the planned current split.\n"
    puts $channel $corner_table
    close $channel
    puts "\nsizing: wrote build/sizing/sizing.md"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::sizing::main} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
