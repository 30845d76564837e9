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

    set mim [mim_factor [dict get $corner cap]]
    set cs_c [expr {$cs * $mim}]
    set cd_c [expr {$cd * $mim}]
    set cin [expr {$cgg(input) + $parasitic}]
    set b [beta $cs_c $cin]
    set cleff [effective_load $load $cd_c $cs_c $b $wiring]

    # Noise factor of both input types; the pfet input folds its current through the nfet sinks
    set factor [excess_factor $gamma(input) $gm(input) $gamma(source) $gm(source) $gamma(sink) $gm(sink)]
    set sink_current [expr {$source - $tail / 2.0}]
    set factor_p [excess_factor $gamma(pinput) $gm(pinput) \
        $gamma(sink) [expr {$gm(sink) * $source / $sink_current}] \
        $gamma(source) [expr {$gm(source) * $sink_current / $source}]]

    set unity [expr {$b * $gm(input) / (2.0 * acos(-1) * $cleff)}]
    lassign [noise_terms $kelvin $b $cs_c $factor $cleff $r4 $unity] sampled ota switch
    set total [expr {sqrt($sampled + $ota + $switch)}]

    # Gain from the boosted cascodes, and what halving the nfet cascode's length takes off
    set boost [expr {pow(10, $booster_gain_db / 20.0)}]
    set r_n [expr {$boost * $gain(ncascode) / $gds(sink)}]
    set r_p [expr {$boost * $gain(pcascode) / ($gds(source) + $gds(input))}]
    set rout [expr {$r_n * $r_p / ($r_n + $r_p)}]
    set a0 [expr {20.0 * log10($gm(input) * $rout)}]
    set drop [halved_drop_db $r_n $r_p $gain(ncascode) $gain(nhalved)]

    set tau [expr {$cleff / ($b * $gm(input))}]
    set tau_paper [hold_tau_paper [expr {$load + 2.0 * $cd_c + $wiring}] $cin $cs_c $gm(input)]
    lassign [settle_time $swing $tail $cleff $tau $settle_error] slew settle
    set available [expr {$hold_time - $clock_delay}]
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
        gm_input $gm(input) gm_pinput $gm(pinput) factor $factor factor_p $factor_p \
        vdsat_source $vdsat(source) vdsat_sink $vdsat(sink) \
        sampled [expr {sqrt($sampled)}] ota [expr {sqrt($ota)}] switch [expr {sqrt($switch)}] total $total \
        unity $unity gain_needed [gain_needed_db $bits $b] a0 $a0 \
        cascode_gain $gain(ncascode) halved_gain $gain(nhalved) drop $drop \
        tau $tau tau_paper $tau_paper seven_tau [expr {7.0 * $tau}] \
        linear_settle [expr {log(1.0 / $settle_error) * $tau}] slew $slew settle $settle \
        available $available gm_needed $gm_needed tail_needed $high \
        gm_per_id [expr {[dict get $devices input gm] / [dict get $devices input id]}] \
        tau_sample $tau_sample r_sample_allowed [expr {$sample_tau_max / $cs_c}] \
        row_margin [expr {[param $params gain_min_db] - [gain_needed_db $bits $b]}]]
}

# Sum the planned supply current
proc ::sizing::current_budget {params} {
    set total [expr {2.0 * [param $params source]}]
    foreach key {boosters cmfb bias clock} {
        set total [expr {$total + [param $params $key]}]
    }
    return $total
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
    foreach {label key sense scale digits limit paper} {
        "beta" beta min 1 3 "" ""
        "CLeff (pF)" cleff max 1e12 2 "" ""
        "gain that 2^(N+1)/beta asks (dB)" gain_needed max 1 1 "" ""
        "70 dB row above what 2^(N+1)/beta asks (dB)" row_margin min 1 1 "" ""
        "sampling time constant (Ron1 + Ron2) Cs (ns)" tau_sample max 1e9 3 0.9 ""
        "Ron1 + Ron2 that 0.9 ns allows (ohm)" r_sample_allowed min 1 0 "" ""
        "estimated boosted DC gain (dB)" a0 min 1 1 70 "78"
        "F, nfet_01v8_lvt input" factor max 1 2 "" ""
        "F, pfet_01v8 input" factor_p max 1 2 "" ""
        "sampled noise (uVrms)" sampled max 1e6 1 "" ""
        "OTA hold-phase noise (uVrms)" ota max 1e6 1 "" ""
        "S4 noise (uVrms)" switch max 1e6 1 "" ""
        "total noise (uVrms)" total max 1e6 1 150 ""
        "hold time constant (ns)" tau max 1e9 3 "" ""
        "hold time constant by the paper's formula (ns)" tau_paper max 1e9 3 "" ""
        "7 tau, the paper's rule (ns)" seven_tau max 1e9 2 "" ""
        "ln(2000) tau (ns)" linear_settle max 1e9 2 "" ""
        "slewing at half the tail a side (ns)" slew max 1e9 2 "" ""
        "settling to 0.05% (ns)" settle max 1e9 2 available ""
        "least gm that settles in time (mS)" gm_needed max 1e3 2 "" ""
        "gm of each input device (mS)" gm_input min 1e3 2 "" ""
        "gm/Id of the input devices (1/V)" gm_per_id min 1 1 "" ""
        "least tail that settles in time (mA)" tail_needed max 1e3 2 "" ""
        "closed-loop bandwidth (MHz)" unity min 1e-6 0 "" "390 GBW"
        "halved nfet cascode, gain drop (dB)" drop min 1 1 "" ""
    } {
        set values {}
        dict for {corner f} $figures {
            dict set values $corner [dict get $f $key]
        }
        lassign [worst $values $sense] where value
        set limit_text ""
        set state ""
        if {$limit eq "available"} {
            set allowed [dict get [dict get $figures $where] available]
            set worst_margin ""
            dict for {corner f} $figures {
                set margin [expr {[dict get $f available] - [dict get $f settle]}]
                if {$worst_margin eq "" || $margin < $worst_margin} {
                    set worst_margin $margin
                    set where $corner
                    set value [dict get $f settle]
                    set allowed [dict get $f available]
                }
            }
            set limit_text [format "at most %.2f" [expr {$allowed * 1e9}]]
            set state [status $value max $allowed]
        } elseif {$limit ne ""} {
            set limit_text [expr {$sense eq "max" ? "at most $limit" : "at least $limit"}]
            set state [status [expr {$value * $scale}] $sense $limit]
        }
        lappend rows [list $label [format %.${digits}f [expr {$value * $scale}]] $where $limit_text $state $paper]
    }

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

    # Tabulate the noise factors and noise terms at each corner
    set detail {}
    foreach {label key scale digits} {
        "gamma, nfet_01v8_lvt input" gamma_input 1 2 "gamma, pfet_01v8 input" gamma_pinput 1 2
        "gamma, pfet source" gamma_source 1 2 "gamma, nfet sink" gamma_sink 1 2
        "F, nfet input" factor 1 2 "F, pfet input" factor_p 1 2
        "source Vdsat (V)" vdsat_source 1 3 "sink Vdsat (V)" vdsat_sink 1 3
        "input gm/Id (1/V)" gm_per_id 1 1
        "total noise (uVrms)" total 1e6 1 "settling (ns)" settle 1e9 2
    } {
        set row [list $label]
        foreach corner $corners {
            lappend row [format %.${digits}f [expr {[dict get $figures [dict get $corner name] $key] * $scale}]]
        }
        lappend detail $row
    }
    set names [lmap corner $corners {dict get $corner name}]
    set corner_table [format_table [concat Quantity $names] $detail]
    puts "\n$corner_table"

    set path [file join $root build sizing sizing.md]
    set channel [open $path w]
    puts $channel "# Sizing\n"
    puts $channel "This page is generated by sizing/sizing.tcl from sizing/params.tcl and one-device ngspice runs at each corner of the specification. Run `make sizing` to rebuild it, and don't edit it by hand.\n"
    puts $channel "Each figure is given at its worst corner. The paper's figures are for 0.18 um at 1.2 V and 100 MS/s, and stand beside ours as a comparison only. Settling counts from CLK's falling edge, so the time left is the 9 ns less the clock delay to S4.\n"
    puts $channel "$main\n"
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
