# Sizing tests

puts "sizing equations"
source [file join $root sizing sizing.tcl]
case "kT/C bound by hand" {
    # 12 kT 4^10 / 1.6^2 at 300 K is 20.4 fF, and 36.2 fF for 1.2 V
    expect_near [expr {1e15 * [sizing::ktc_bound 10 1.6 300]}] 20.35 0.05
    expect_near [expr {1e15 * [sizing::ktc_bound 10 1.2 300]}] 36.18 0.05
}
case "gain asked of the OTA is 2^11 over beta" {
    # 2048 / 0.87 is 2354, or 67.44 dB
    expect_near [sizing::gain_needed_db 10 0.87] 67.44 0.01
}
case "bits and full scale of zero or less" {
    expect_error "bits: '0' must be*" {sizing::ktc_bound 0 1.6 300}
    expect_error "bits: '-1' must be*" {sizing::gain_needed_db -1 0.87}
    expect_error "full_scale: 0 must be above zero" {sizing::ktc_bound 10 0 300}
    expect_error "full_scale: -1.6 must be above zero" {sizing::ktc_bound 10 -1.6 300}
    expect_error "full_scale: 'x' is not a number" {sizing::ktc_bound 10 x 300}
}
case "noise terms by hand" {
    # At 398 K, beta 0.87, Cs 3 pF, F 3.8, CLeff 4 pF, R4 100 ohm and 176.5 MHz
    lassign [sizing::noise_terms 398 0.87 3e-12 3.8 4e-12 100 176.5e6] sampled ota switch
    expect_near [expr {1e6 * sqrt($sampled)}] 64.9 0.1
    expect_near [expr {1e6 * sqrt($ota)}] 109.5 0.1
    expect_near [expr {1e6 * sqrt($switch)}] 34.9 0.1
}
case "noise factor by hand" {
    # 1.6 + (0.92 x 10 + 2.14 x 6) / 5 is 1.6 + 22.04 / 5, or 6.008
    expect_near [sizing::excess_factor 1.6 5e-3 0.92 10e-3 2.14 6e-3] 6.008 1e-9
}
case "settling with slewing at half the tail, by hand" {
    # 0.5 mA into 4 pF slews at 125 V/us; 0.2875 V of slewing is 2.3 ns, then 0.9 ln(562.5) is 5.699 ns
    lassign [sizing::settle_time 0.4 1e-3 4e-12 0.9e-9 5e-4] slew total
    expect_near [expr {$slew * 1e9}] 2.3 1e-6
    expect_near [expr {$total * 1e9}] 7.999 0.001
    lassign [sizing::settle_time 0.05 1e-3 4e-12 0.9e-9 5e-4] slew total
    expect_near $slew 0.0 1e-15
    expect_near [expr {$total * 1e9}] 6.841 0.001
}
case "paper's hold time constant agrees with CLeff over beta gm" {
    set b [sizing::beta 3e-12 0.45e-12]
    set cleff [expr {1e-12 + 3e-12 * (1 - $b)}]
    expect_near [sizing::hold_tau_paper 1e-12 0.45e-12 3e-12 5e-3] [expr {$cleff / ($b * 5e-3)}] 1e-15
}
case "halved cascode drop by hand" {
    # Equal halves, one halved: (0.5 + 1) / (2 x 0.5) is 1.5, or 3.52 dB
    expect_near [sizing::halved_drop_db 1e6 1e6 88 44] 3.52 0.01
}
case "worst corner in either order" {
    expect_equal [sizing::worst {a 1 b 2} max] {b 2}
    expect_equal [sizing::worst {a 2 b 1} max] {a 2}
    expect_equal [sizing::worst {a 1 b 2} min] {a 1}
    expect_equal [sizing::worst {a 2 b 1} min] {b 1}
}
case "budgets just past their limits are misses" {
    expect_equal [sizing::status 150.1 max 150] miss
    expect_equal [sizing::status 150 max 150] met
    expect_equal [sizing::status 1.24 min 1.25] miss
    # 2.5 + 0.3 + 0.15 + 0.65 + 0.4 is 4.00 mA, and 0.66 mA of bias makes 4.01
    set plan {source 1.25e-3 boosters 0.3e-3 cmfb 0.15e-3 bias 0.65e-3 clock 0.4e-3}
    expect_equal [sizing::status [sizing::current_budget $plan] max 4e-3] met
    dict set plan bias 0.66e-3
    expect_equal [sizing::status [sizing::current_budget $plan] max 4e-3] miss
}
case "measured OTA current adds the clock at its worst corner" {
    # 3.60 mA at ss_hot and 0.4 mA of clock make 4.00 mA, met, and 3.61 mA makes 4.01, a miss
    set params {clock 0.4e-3 measured {ota_current {tt 3.2e-3 ss_hot 3.6e-3}}}
    lassign [sizing::measured_current $params] where current
    expect_equal $where ss_hot
    expect_near $current 4.0e-3 1e-12
    expect_equal [sizing::status $current max 4e-3] met
    dict set params measured ota_current {ss_hot 3.61e-3 tt 3.2e-3}
    lassign [sizing::measured_current $params] where current
    expect_equal $where ss_hot
    expect_equal [sizing::status $current max 4e-3] miss
    expect_error "measured ota_current at tt: 'x' is not a number" {
        sizing::measured_current {clock 0.4e-3 measured {ota_current {tt x}}}
    }
    expect_error "measured ota_current holds no corner" {
        sizing::measured_current {clock 0.4e-3 measured {ota_current {}}}
    }
}
case "missing parameter stops with its name" {
    expect_error "parameter cmfb is missing*" {sizing::current_budget {source 1e-3 boosters 0 bias 0 clock 0}}
}
case "device records that are missing or garbled" {
    set params {devices {input {device nfet_01v8_lvt w 4 l 0.15 fingers 10 role in}}}
    set result [sizing::read_run tests/cases/sizing_run.txt $params]
    expect_equal [dict get $result input gm] 7.692368e-04
    expect_error "*gave gm_input as 'nan'" {sizing::read_run tests/cases/sizing_garbled.txt $params}
    expect_error "no ngspice log*" {sizing::read_run tests/cases/none.txt $params}
    set params {devices {other {device nfet_01v8 w 1 l 1 fingers 1 role in}}}
    expect_error "*printed no id_other" {sizing::read_run tests/cases/sizing_run.txt $params}
}
case "two-pole loop has the measured crossover and margin" {
    # T(s) = K / (s (1 + s/p)) has the phase -90 - atan(w/p) degrees, so its margin at the crossover wc
    # is 90 - atan(wc/p), and p = wc tan(PM). |T(j wc)| = 1 then sets K = wc sqrt(1 + (wc/p)^2).
    # The closed loop T / (1 + T) is K p / (s^2 + p s + K p), so wn^2 = K p and its poles decay at p/2.
    # At 60 degrees and 100 MHz, p = sqrt(3) wc = 1.08828e9/s and K = 2 wc / sqrt(3) = 7.25520e8/s.
    set loop [sizing::two_pole_loop 100e6 60]
    expect_near [expr {[dict get $loop pole] / 1.08828e9}] 1.0 1e-5
    expect_near [expr {[dict get $loop gain] / 7.25520e8}] 1.0 1e-5
    expect_near [expr {[dict get $loop decay] / 5.44140e8}] 1.0 1e-5
    foreach {crossover margin} {100e6 60 287.52e6 56.35 50e6 80} {
        set loop [sizing::two_pole_loop $crossover $margin]
        set w [expr {2 * acos(-1) * $crossover}]
        set pole [dict get $loop pole]
        expect_near [expr {[dict get $loop gain] / ($w * hypot(1, $w / $pole))}] 1.0 1e-12
        expect_near [expr {90 - atan($w / $pole) * 180 / acos(-1)}] $margin 1e-9
    }
}
case "two-pole step with overshoot at 60 degrees, by hand" {
    # At 60 degrees wn^2 = 2 wc^2, the poles decay at p/2 = 0.8660 wc and ring at sqrt(wn^2 - (p/2)^2) = 1.1180 wc,
    # so a unit step leaves the error e(t) = exp(-0.8660 wc t) (cos(1.1180 wc t) + 0.7746 sin(1.1180 wc t)).
    # At 100 MHz e(2 ns) is 0.31290, and the first peak, at pi / (1.1180 wc) = 4.4721 ns, overshoots by 8.773%.
    # Each peak is exp(-0.7746 pi) = 0.08773 of the one before, so the third, 0.0675% at 13.42 ns, is the last
    # outside 0.05%, and e(t) comes back to -0.05% at 14.400 ns. One pole at 100 MHz takes ln(2000) / wc, 12.10 ns.
    set loop [sizing::two_pole_loop 100e6 60]
    expect_near [sizing::two_pole_error $loop 2e-9] 0.31290 1e-5
    expect_near [sizing::two_pole_error $loop 4.4721e-9] -0.08773 1e-5
    expect_near [expr {[sizing::two_pole_settle $loop 5e-4] * 1e9}] 14.400 0.001
}
case "overdamped two-pole step at 80 degrees, by hand" {
    # At 80 degrees and 100 MHz p = 3.56337e9/s and K = 6.38011e8/s, so wn = 1.50780e9/s and the decay
    # p/2 = 1.78169e9/s is above it. The poles are real, a = 8.32511e8/s and b = 2.73086e9/s, and
    # e(t) = (b exp(-a t) - a exp(-b t)) / (b - a) falls through 0.05% once, at ln(1.43854 / 5e-4) / a = 9.5669 ns.
    set loop [sizing::two_pole_loop 100e6 80]
    expect_near [sizing::two_pole_error $loop 2e-9] 0.27029 1e-5
    expect_near [sizing::two_pole_error $loop 5e-9] 0.022394 1e-6
    expect_near [expr {[sizing::two_pole_settle $loop 5e-4] * 1e9}] 9.5669 0.001
}
case "two-pole step with slewing first, by hand" {
    # At 60 degrees and 100 MHz the step response is steepest at atan(1.1180 / 0.8660) / (1.1180 wc) = 1.298 ns,
    # at 0.43851/ns. 0.5 mA into 4 pF slews at 0.125 V/ns, so the linear phase starts 0.28505 V from the end,
    # after (0.4 - 0.28505) / 0.125 = 0.9196 ns of slewing. 0.05% of 0.4 V is 0.07016% of 0.28505 V, which
    # the error leaves for the last time after its second peak, 0.770%, at 11.661 ns, 12.580 ns in all.
    set loop [sizing::two_pole_loop 100e6 60]
    expect_near [expr {[sizing::two_pole_slope $loop] / 4.38514e8}] 1.0 1e-5
    lassign [sizing::settle_time_two_pole 0.4 1e-3 4e-12 $loop 5e-4] slew total
    expect_near [expr {$slew * 1e9}] 0.9196 0.0001
    expect_near [expr {$total * 1e9}] 12.580 0.001
    lassign [sizing::settle_time_two_pole 0.05 1e-3 4e-12 $loop 5e-4] slew total
    expect_near $slew 0.0 1e-15
    expect_near [expr {$total * 1e9}] 14.400 0.001
}
case "two poles settle as one when the margin nears 90 degrees" {
    # At 89.99 degrees the second pole is 5730 times the crossover, so the loop is one pole with tau = 1 / wc
    set tau [expr {1.0 / (2 * acos(-1) * 100e6)}]
    set loop [sizing::two_pole_loop 100e6 89.99]
    foreach step {0.4 0.05} {
        lassign [sizing::settle_time $step 1e-3 4e-12 $tau 5e-4] slew_one total_one
        lassign [sizing::settle_time_two_pole $step 1e-3 4e-12 $loop 5e-4] slew_two total_two
        expect_near [expr {$total_two / $total_one}] 1.0 0.001
        expect_near [expr {($slew_two - $slew_one) * 1e9}] 0.0 0.005
    }
}
case "ringing just past and just short of the band" {
    # The first peak overshoots by exp(-pi zeta / sqrt(1 - zeta^2)), 0.05% at zeta = 0.92417. With x = cot(PM),
    # zeta^2 = 1 / (4 x sqrt(1 + x^2)), so x = 0.28172 and PM = 74.265 degrees. At 74.255 degrees and 100 MHz
    # the peak at 6.804 ns reaches 0.0502% and the step settles after it, at 6.977 ns. At 74.275 degrees the
    # peak at 6.828 ns stays at 0.0498%, and the step settles when it first enters the band, at 5.730 ns.
    set loop [sizing::two_pole_loop 100e6 74.255]
    expect_near [expr {[sizing::two_pole_settle $loop 5e-4] * 1e9}] 6.977 0.001
    set loop [sizing::two_pole_loop 100e6 74.275]
    expect_near [expr {[sizing::two_pole_settle $loop 5e-4] * 1e9}] 5.730 0.001
}
case "tightest settling corner in either order" {
    expect_equal [sizing::tightest_settle {a {available 8e-9 settle 7e-9} b {available 7.5e-9 settle 6.6e-9}}] {b 6.6e-9 7.5e-9}
    expect_equal [sizing::tightest_settle {b {available 7.5e-9 settle 6.6e-9} a {available 8e-9 settle 7e-9}}] {b 6.6e-9 7.5e-9}
    expect_equal [sizing::tightest_settle {a {available 8e-9 settle 7e-9} b {available 8e-9 settle 7.1e-9}}] {b 7.1e-9 8e-9}
    expect_equal [sizing::tightest_settle {b {available 8e-9 settle 7.1e-9} a {available 8e-9 settle 7e-9}}] {b 7.1e-9 8e-9}
    expect_error "settling: no corners to pick from" {sizing::tightest_settle {}}

    # The corner with the least margin need not settle last: 0.4 V through 53.69 degrees at 337.03 MHz
    # takes 6.826 ns, and through 61.35 degrees at 222.83 MHz 7.143 ns
    foreach {corner crossover margin} {fast 337.03e6 53.69 slow 222.83e6 61.35} {
        set loop [sizing::two_pole_loop $crossover $margin]
        dict set figures $corner [dict create available 8e-9 \
            settle [lindex [sizing::settle_time_two_pole 0.4 1e-3 4e-12 $loop 5e-4] 1]]
    }
    expect_near [expr {[dict get $figures fast settle] * 1e9}] 6.826 0.001
    expect_near [expr {[dict get $figures slow settle] * 1e9}] 7.143 0.001
    expect_equal [lindex [sizing::tightest_settle $figures] 0] slow
    expect_equal [lindex [sizing::tightest_settle [dict create slow [dict get $figures slow] fast [dict get $figures fast]]] 0] slow
}
case "loop entries that are missing or garbled" {
    expect_equal [sizing::measured_loop {measured {noise_factor {tt 5}}} tt] ""
    set params {measured {loop_crossover {tt 287.52 ss_hot 222.83} loop_margin {tt 56.35 ss_hot 61.35}}}
    lassign [sizing::measured_loop $params ss_hot] crossover margin
    expect_near $crossover 222.83e6 1e-3
    expect_near $margin 61.35 1e-12
    expect_error "measured loop_margin has no value for ss_cold" {
        sizing::measured_loop {measured {loop_crossover {ss_cold 325.87} loop_margin {tt 56.35}}} ss_cold
    }
    expect_error "measured loop_crossover at tt: 'x' is not a number" {
        sizing::measured_loop {measured {loop_crossover {tt x} loop_margin {tt 56.35}}} tt
    }
    expect_error "measured loop_margin at tt: 0 must be above zero" {
        sizing::measured_loop {measured {loop_crossover {tt 287.52} loop_margin {tt 0}}} tt
    }
    expect_error "measured loop_margin at tt: 90 must be under 90 degrees" {
        sizing::measured_loop {measured {loop_crossover {tt 287.52} loop_margin {tt 90}}} tt
    }
    expect_error "measured loop_crossover is given without loop_margin" {
        sizing::measured_loop {measured {loop_crossover {tt 287.52}}} tt
    }
    expect_error "measured loop_margin is given without loop_crossover" {
        sizing::measured_loop {measured {loop_margin {tt 56.35}}} tt
    }
    expect_error "measured loop_margin: 'tt 56.35 ss_hot' is not a list of corners and values" {
        sizing::measured_loop {measured {loop_crossover {tt 287.52} loop_margin {tt 56.35 ss_hot}}} tt
    }
    expect_error "loop margin: -5 must be between 0 and 90 degrees" {sizing::two_pole_loop 100e6 -5}
    expect_error "loop crossover: 0 must be above zero" {sizing::two_pole_loop 0 60}
    expect_error "loop margin: 'nan' is not a number" {sizing::two_pole_loop 100e6 nan}
}
case "model over the transient for a known pair" {
    # 6.6 ns of model over 7.5 ns of transient is 0.88, and 7.5 over 6.6 is 1.13636
    expect_near [sizing::settle_ratio 6.6e-9 7.5e-9] 0.88 1e-12
    expect_near [sizing::settle_ratio 7.5e-9 6.6e-9] 1.13636 1e-5
    set params {measured {ota_settle {tt 7.47 ss_hot 8.12}}}
    expect_near [expr {[sizing::measured_settle $params ss_hot] * 1e9}] 8.12 1e-9
    expect_near [sizing::settle_ratio 7.36e-9 [sizing::measured_settle $params tt]] 0.98527 1e-5
}
case "a corner without a transient says no run" {
    expect_equal [sizing::measured_settle {measured {ota_settle {tt 7.47}}} ss_cold] ""
    expect_equal [sizing::measured_settle {measured {loop_margin {tt 63.5}}} tt] ""
    set figures {
        tt {loop_margin 63.5 transient 7.5e-9 single_ratio 0.9 two_ratio 0.88}
        ss_cold {loop_margin 62.5}
    }
    set rows [sizing::transient_rows $figures {tt ss_cold}]
    foreach row $rows {
        puts "      [join $row { | }]"
    }
    expect_equal $rows [list \
        [list "settling, ota_settle on the extracted cells (ns)" 7.50 "no run"] \
        [list "one pole over the transient" 0.90 "no run"] \
        [list "two poles over the transient" 0.88 "no run"]]
    expect_equal [llength [sizing::transient_rows {tt {transient 7.5e-9 single_ratio 0.9}} tt]] 2
}
case "garbled transient entries stop the page" {
    expect_error "measured ota_settle at tt: 'x' is not a number" {
        sizing::measured_settle {measured {ota_settle {tt x}}} tt
    }
    expect_error "measured ota_settle at tt: 'nan' is not a number" {
        sizing::measured_settle {measured {ota_settle {tt nan}}} tt
    }
    expect_error "measured ota_settle at ss_hot: 0 must be above zero" {
        sizing::measured_settle {measured {ota_settle {ss_hot 0}}} ss_hot
    }
    expect_error "measured ota_settle: 'tt 7.47 ss_hot' is not a list of corners and values" {
        sizing::measured_settle {measured {ota_settle {tt 7.47 ss_hot}}} tt
    }
    expect_error "transient settling: -7.5e-9 must be above zero" {sizing::settle_ratio 7.36e-9 -7.5e-9}
}

# Return the sizing parameters as sizing/params.tcl sets them
proc sizing_params {} {
    source sizing/params.tcl
    return $sizing
}

# Return a figure of the sizing page's table at each corner
proc page_corner_figure {path label corner} {
    set columns ""
    foreach line [split [read_file $path] \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lindex $cells 0] eq "Quantity" && $corner in $cells} {
            set columns $cells
        } elseif {$columns ne "" && [lindex $cells 0] eq $label} {
            return [lindex $cells [lsearch -exact $columns $corner]]
        }
    }
    error "$path has no '$label' at $corner"
}

# The tail current is XT's in tests/cases/ota_op_tail_tt.txt, the quiescent device table that ota_op
# wrote at tt on the extracted library cells of commit 917bd2b, with signoff sim's -D library=build/extracted.
# CLeff is the sizing page's, and the crossover, margin and transient are the measured entries of the sizing parameters.
# Since those entries come from the OTA's whole extraction, the hand figure reads 0.68 of the transient, whose
# step rings far longer than two poles at the loop's margin would, so the case is a listed miss.
lappend listed_misses "full-scale settling at tt by hand against the transient"
case "full-scale settling at tt by hand against the transient" {
    source [file join $root benches ota_op.tcl]
    set tail [lindex [lsearch -inline -glob -index 0 [ota_op::read_table tests/cases/ota_op_tail_tt.txt] m.xdut.xt.*] 3]
    set cleff [expr {[page_corner_figure doc/sizing.md "CLeff (pF)" tt] * 1e-12}]
    set params [sizing_params]
    set transient [sizing::measured_settle $params tt]
    if {$transient eq ""} {
        error "the sizing parameters give no ota_settle at tt"
    }
    lassign [sizing::measured_loop $params tt] crossover margin
    set loop [sizing::two_pole_loop $crossover $margin]
    lassign [sizing::settle_time_two_pole [dict get $params swing] $tail $cleff $loop [dict get $params settle_error]] slew hand
    puts [format "      %.4f mA into %.2f pF slews for %.2f ns, and two poles at %.2f MHz and %.1f deg settle in %.2f ns in all, against %.2f ns in the transient" \
        [expr {$tail * 1e3}] [expr {$cleff * 1e12}] [expr {$slew * 1e9}] [expr {$crossover * 1e-6}] $margin \
        [expr {$hand * 1e9}] [expr {$transient * 1e9}]]

    # Hold the hand figure within 15% of the transient, since a factor of 2 in the tail current, CLeff or the crossover takes it at least 24% away
    expect_near [expr {$hand / $transient}] 1.0 0.15
}
case "corners from the locked limits" {
    set corners [sizing::read_corners signoff/sample_hold.limits.toml]
    expect_equal [lmap c $corners {dict get $c name}] {tt ss_cold ss_hot ff_cold ff_hot}
    expect_equal [dict get [lindex $corners 3] cap] low
    expect_error "no corners in*" {sizing::read_corners tests/cases/corners_none.toml}
}
case "MIM corner factor from the kit" {
    # (2.0 - 0.22) / 2.0 fF/um2
    expect_near [sizing::mim_factor low] 0.89 1e-9
}
case "stack that just fits and one 1 mV over" {
    # 0.31 + 0.13 + 0.05 + 0.01 is 0.500 V, and a cascode Vdsat of 0.131 V makes 0.501 V
    set fits [sizing::stack_height 0.31 0.13 0.05 0.01]
    expect_near $fits 0.5 1e-12
    expect_equal [sizing::status $fits max 0.5] met
    set over [sizing::stack_height 0.31 0.131 0.05 0.01]
    expect_near $over 0.501 1e-12
    expect_equal [sizing::status $over max 0.5] miss
}
case "stacks and margins by hand from the Vdsat values" {
    # A sink at 0.25 V puts VREFN at 0.31 V, and a source at 0.22 V puts VREFP at 1.52 V
    # nfet stack 0.31 + 0.09 + 0.06 is 0.46 V, pfet stack 0.28 + 0.12 + 0.06 is 0.46 V
    expect_near [sizing::stack_height 0.31 0.09 0.05 0.01] 0.46 1e-12
    expect_near [sizing::stack_height [expr {1.8 - 1.52}] 0.12 0.05 0.01] 0.46 1e-12
    # At 0.49 V the nfet cascode keeps 0.49 - 0.31 - 0.09, or 90 mV, and the pfet cascode 1.52 - 0.49 - 0.12, or 910 mV
    # At 1.31 V they keep 910 mV and 1.52 - 1.31 - 0.12, or 90 mV, and the sink and source keep 60 mV at both
    set vdsat {sink 0.25 source 0.22 ncascode 0.09 pcascode 0.12}
    set low [sizing::saturation_margins 1.8 0.49 0.31 1.52 $vdsat]
    set high [sizing::saturation_margins 1.8 1.31 0.31 1.52 $vdsat]
    foreach {device want} {sink 0.06 source 0.06 ncascode 0.09 pcascode 0.91} {
        expect_near [dict get $low $device] $want 1e-12
    }
    foreach {device want} {sink 0.06 source 0.06 ncascode 0.91 pcascode 0.09} {
        expect_near [dict get $high $device] $want 1e-12
    }
}
case "cascode margin just at 50 mV and 1 mV under" {
    set vdsat {sink 0.25 source 0.22 ncascode 0.13 pcascode 0.12}
    set margin [dict get [sizing::saturation_margins 1.8 0.49 0.31 1.52 $vdsat] ncascode]
    expect_equal [sizing::status $margin min 0.05] met
    dict set vdsat ncascode 0.131
    set margin [dict get [sizing::saturation_margins 1.8 0.49 0.31 1.52 $vdsat] ncascode]
    expect_equal [sizing::status $margin min 0.05] miss
}
case "least margin in either order of corners, ends and devices" {
    set one {low {sink 0.056 ncascode 0.09} high {sink 0.056 ncascode 0.9}}
    set two {low {sink 0.056 ncascode 0.2} high {sink 0.056 ncascode 0.045}}
    expect_equal [sizing::least_margin [dict create one $one two $two]] {two high ncascode 0.045}
    expect_equal [sizing::least_margin [dict create two $two one $one]] {two high ncascode 0.045}
    expect_equal [sizing::least_margin {c {low {x 0.07} high {x 0.06}}}] {c high x 0.06}
    expect_equal [sizing::least_margin {c {high {x 0.06} low {x 0.07}}}] {c high x 0.06}
    expect_equal [sizing::least_margin {c {low {x 0.07 y 0.06}}}] {c low y 0.06}
    expect_equal [sizing::least_margin {c {low {y 0.06 x 0.07}}}] {c low y 0.06}
}
case "stack inputs that are missing or garbled" {
    expect_error "stack vdsat: 'x' is not a number" {sizing::stack_height 0.31 x 0.05 0.01}
    expect_error "stack drop: 'nan' is not a number" {sizing::stack_height nan 0.09 0.05 0.01}
    expect_error "saturation: no Vdsat for pcascode" {
        sizing::saturation_margins 1.8 0.49 0.31 1.52 {sink 0.25 source 0.22 ncascode 0.09}
    }
    expect_error "Vdsat of sink: -0.25 must be above zero" {
        sizing::saturation_margins 1.8 0.49 0.31 1.52 {sink -0.25 source 0.22 ncascode 0.09 pcascode 0.12}
    }
    expect_error "vrefn: '' is not a number" {
        sizing::saturation_margins 1.8 0.49 {} 1.52 {sink 0.25 source 0.22 ncascode 0.09 pcascode 0.12}
    }
    expect_error "saturation: no margins to pick from" {sizing::least_margin {}}
}
case "drawn loads and the Cd cut by hand" {
    # S4's nfet finger is 8.5 + 2.5 + 2.5 + 4.5 + 4.5 = 22.5 fF, times 8 is 180 fF
    # its pfet finger is 25.5 + 0.2 + 0.2 + 2.6 + 2.6 = 31.1 fF, times 16 is 497.6 fF
    set s4n [sizing::switch_load {cgg 8.5e-15 cgso 2.5e-15 cgdo 2.5e-15 capbd 4.5e-15 capbs 4.5e-15} 8]
    set s4p [sizing::switch_load {cgg 25.5e-15 cgso 0.2e-15 cgdo 0.2e-15 capbd 2.6e-15 capbs 2.6e-15} 16]
    expect_near [expr {$s4n * 1e15}] 180.0 1e-9
    expect_near [expr {$s4p * 1e15}] 497.6 1e-9
    # The nfet cascode's drain is -0.05 + 4.75 + 6.5 = 11.2 fF, times 24 is 268.8 fF, and the pfet's 4.9 fF times 44 is 215.6 fF
    set ndrain [sizing::drain_load {cdd -0.05e-15 cgdo 4.75e-15 capbd 6.5e-15} 24]
    set pdrain [sizing::drain_load {cdd 0 cgdo 1.1e-15 capbd 3.8e-15} 44]
    expect_near [expr {$ndrain * 1e15}] 268.8 1e-9
    expect_near [expr {$pdrain * 1e15}] 215.6 1e-9
    # With 60 fF of plate and 200 fF of Cc the loads are 1422 fF, so Cd is cut by 711 fF, from 1.5 pF to 0.789 pF
    set drawn [expr {$s4n + $s4p + $ndrain + $pdrain + 60e-15 + 200e-15}]
    expect_near [expr {[sizing::cd_cut $drawn] * 1e15}] 711.0 1e-9
    set params {cd_bare 1.5e-12 cd 0.789e-12 cd_tolerance 10e-15}
    expect_near [dict get [sizing::cd_point $params [dict create tt [dict create drawn $drawn]]] computed] 0.789e-12 1e-21
    # CLeff is then 1 + 2 x 0.789 + 3 x (1 - 0.94) + 0.1 + 1.422, or 4.28 pF
    expect_near [expr {1e12 * [sizing::effective_load 1e-12 0.789e-12 3e-12 0.94 0.1e-12 $drawn]}] 4.28 1e-9
}
case "Cd just inside and just past 10 fF of the computed one" {
    expect_equal [sizing::check_cd 0.81e-12 0.8e-12 10e-15] 0.8e-12
    expect_equal [sizing::check_cd 0.79e-12 0.8e-12 10e-15] 0.8e-12
    expect_error "cd in sizing/params.tcl is 0.811 pF, but Cd less the cut is 0.800 pF, 11 fF apart*" {
        sizing::check_cd 0.811e-12 0.8e-12 10e-15
    }
    expect_error "*0.789 pF, but Cd less the cut is 0.800 pF, 11 fF apart*" {sizing::check_cd 0.789e-12 0.8e-12 10e-15}
}
case "Cd is cut at tt whatever the order of the corners" {
    set params {cd_bare 1.5e-12 cd 0.8e-12 cd_tolerance 10e-15}
    expect_near [dict get [sizing::cd_point $params {ss_hot {drawn 1.6e-12} tt {drawn 1.4e-12}}] cut] 0.7e-12 1e-21
    expect_near [dict get [sizing::cd_point $params {tt {drawn 1.4e-12} ss_hot {drawn 1.6e-12}}] cut] 0.7e-12 1e-21
}
case "load inputs that are missing or garbled" {
    expect_error "switch: no capbs in the device record" {sizing::switch_load {cgg 1 cgso 1 cgdo 1 capbd 1} 8}
    expect_error "drain cdd: 'x' is not a number" {sizing::drain_load {cdd x cgdo 1 capbd 1} 24}
    expect_error "fingers: 0 must be above zero" {sizing::drain_load {cdd 0 cgdo 1 capbd 1} 0}
    expect_error "drawn load: -1e-12 can't be negative" {sizing::cd_cut -1e-12}
    expect_error "drawn load: 'nan' is not a number" {sizing::cd_cut nan}
    expect_error "cd: 'abc' is not a number" {sizing::check_cd abc 0.8e-12 10e-15}
    expect_error "no tt corner to cut Cd at" {sizing::cd_point {cd_bare 1.5e-12 cd 0.8e-12 cd_tolerance 10e-15} {ss_hot {drawn 1e-12}}}
    expect_error "parameter cd_bare is missing*" {sizing::cd_point {cd 0.8e-12 cd_tolerance 10e-15} {tt {drawn 1e-12}}}
}
case "reference, drain and switch records that are missing or garbled" {
    set params {devices {
        sink {device nfet_01v8 w 5 l 1 fingers 24 role sink}
        ncascode {device nfet_01v8 w 20 l 0.3 fingers 24 role cascode}
        s4n {device nfet_01v8_lvt w 10 l 0.15 fingers 8 role switch}
    }}
    set result [sizing::read_run tests/cases/sizing_loads.txt $params]
    expect_equal [dict get $result sink reference] 2.527460e-01
    expect_equal [dict get $result ncascode capbd] 5.558284e-15
    expect_equal [dict get $result s4n capbs] 3.828977e-15
    expect_error "*gave cdd_ncascode as 'nan'" {sizing::read_run tests/cases/sizing_loads_garbled.txt $params}
    dict unset params devices ncascode
    expect_error "*printed no capbs_s4n" {sizing::read_run tests/cases/sizing_loads_garbled.txt $params}
}
case "deck puts the cascodes on the references" {
    set params {tail 1e-3 source 1.25e-3 reference_margin 0.06 devices {
        sink {device nfet_01v8 w 5 l 1 fingers 24 vd 0.5 vs 0 vb 0 role sink}
        ncascode {device nfet_01v8 w 20 l 0.3 fingers 24 vd 0.9 vs sink vb 0 role cascode ad 2.9 pd 20.29}
    }}
    set dir [file join [pwd] build tests sizing_deck]
    file mkdir $dir
    set deck [file join $dir tt.sp]
    sizing::write_deck $deck $params {name tt process tt temp 27}
    set text [read_file $deck]
    foreach line {
        {let reference_sink = v(s_sink) + (abs(@m.xsink.msky130_fd_pr__nfet_01v8[vdsat]) + 0.06)}
        {alter vd_sink dc = $reference_sink}
        {alter vs_ncascode dc = $reference_sink}
        {Xncascode m_ncascode g_ncascode s_ncascode b_ncascode sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=2.9 as=2.9 pd=20.29 ps=20.29}
    } {
        if {[string first $line $text] < 0} {
            error "the deck has no line '$line'"
        }
    }
}
case "deck terminal on an unknown or later reference" {
    set params {tail 1e-3 source 1.25e-3 reference_margin 0.06 devices {
        ncascode {device nfet_01v8 w 20 l 0.3 fingers 24 vd 0.9 vs sink vb 0 role cascode}
        sink {device nfet_01v8 w 5 l 1 fingers 24 vd 0.5 vs 0 vb 0 role sink}
    }}
    set deck [file join [pwd] build tests sizing_deck bad.sp]
    file mkdir [file dirname $deck]
    expect_error "device ncascode: vs 'sink' is neither a voltage nor an earlier source or sink" {
        sizing::write_deck $deck $params {name tt process tt temp 27}
    }
    dict set params devices {ncascode {device nfet_01v8 w 20 l 0.3 fingers 24 vd 0.9 vs s1nk vb 0 role cascode}}
    expect_error "device ncascode: vs 's1nk' is neither*" {sizing::write_deck $deck $params {name tt process tt temp 27}}
}

puts "design-time margins and settling"
source sizing/designtime.tcl

# Write a run's text to a file under build/tests and return its path
proc run_text {name text} {
    file mkdir build/tests
    set path [file join build tests $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The two design-time runs in tests/cases are written for these tests, in the layout of signoff sim's
# figure lines, with the least margin at ff_cold and the longest settling at tt
case "design-time table from two runs, with the least margin and the longest settling of each" {
    set schematic [designtime::read_run tests/cases/designtime_schematic.txt]
    set extracted [designtime::read_run tests/cases/designtime_extracted.txt]
    set text [designtime::report $schematic $extracted]
    puts [join [lmap line [split $text \n] {string cat "      " $line}] \n]
    expect_equal [llength [regexp -all -inline {\| tt \|} $text]] 2
    if {![string match "*| settling (ns) |*" $text]} {
        error "the table has no settling column"
    }
    if {![string match "*| ff_cold | extracted | 61.5 | 290 | 73.1 | 350 | 92.4 | 6.94 |*" $text]} {
        error "the extracted ff_cold row is not in the table"
    }
    if {![string match "*| tt | schematic | 68.8 | 246 | 71.8 | 321 | 92.2 | 6.61 |*" $text]} {
        error "the schematic tt row is not in the table"
    }
    if {![string match "*schematic cells: 66.9 deg at ff_cold.*extracted cells: 61.5 deg at ff_cold.*" $text]} {
        error "the least margins are not ff_cold's"
    }
    if {![string match "*settling with the schematic cells: 6.61 ns at tt.*settling with the extracted cells: 7.47 ns at tt.*" $text]} {
        error "the longest settling times are not tt's"
    }
}
case "least margin whichever corner comes first" {
    foreach text [list \
            "loop tt: phase_margin_deg=50.1\nloop ff_cold: phase_margin_deg=50.2\n" \
            "loop ff_cold: phase_margin_deg=50.2\nloop tt: phase_margin_deg=50.1\n"] {
        set run [designtime::read_run [run_text designtime_order.txt $text]]
        expect_equal [designtime::least $run order loop phase_margin_deg [designtime::corners $run]] {tt 50.1}
    }
}
case "longest settling whichever corner comes first" {
    foreach text [list \
            "ota_settle tt: settle_ns=6.71\nota_settle ff_cold: settle_ns=6.70\nloop tt: phase_margin_deg=60\nloop ff_cold: phase_margin_deg=60\n" \
            "loop ff_cold: phase_margin_deg=60\nloop tt: phase_margin_deg=60\nota_settle ff_cold: settle_ns=6.70\nota_settle tt: settle_ns=6.71\n"] {
        set run [designtime::read_run [run_text designtime_settle_order.txt $text]]
        expect_equal [designtime::greatest $run order ota_settle settle_ns [designtime::corners $run]] {tt 6.71}
    }
    foreach text [list \
            "loop tt: phase_margin_deg=60\nloop ff_cold: phase_margin_deg=60\nota_settle tt: settle_ns=6.70\nota_settle ff_cold: settle_ns=6.71\n" \
            "loop ff_cold: phase_margin_deg=60\nloop tt: phase_margin_deg=60\nota_settle ff_cold: settle_ns=6.71\nota_settle tt: settle_ns=6.70\n"] {
        set run [designtime::read_run [run_text designtime_settle_order.txt $text]]
        expect_equal [designtime::greatest $run order ota_settle settle_ns [designtime::corners $run]] {ff_cold 6.71}
    }
}
case "a corner without its settling figure stops the report" {
    set schematic [designtime::read_run tests/cases/designtime_schematic.txt]
    set lines [split [read_file tests/cases/designtime_extracted.txt] \n]
    set text [join [lsearch -all -inline -not $lines "ota_settle ff_cold:*"] \n]
    set extracted [designtime::read_run [run_text designtime_no_settle.txt $text]]
    puts "      the extracted run without ota_settle at ff_cold"
    expect_error "the extracted run has no ota_settle settle_ns at ff_cold" {designtime::report $schematic $extracted}
    expect_error "the extracted run has no ota_settle settle_ns at ff_cold" {
        designtime::greatest $extracted extracted ota_settle settle_ns {tt ff_cold}
    }
    puts "      the schematic run with a settling line that has no settle_ns"
    set text "[read_file tests/cases/designtime_schematic.txt]\n"
    set text [string map {"settle_ns=6.614, " ""} $text]
    set schematic [designtime::read_run [run_text designtime_no_settle_ns.txt $text]]
    expect_error "the schematic run has no ota_settle settle_ns at tt" {
        designtime::report $schematic [designtime::read_run tests/cases/designtime_extracted.txt]
    }
}
case "design-time runs that are missing, garbled or unmatched stop the report" {
    expect_error "no readable run at *" {designtime::read_run build/tests/no_run.txt}
    expect_error "no loop, ota_ac or ota_settle figures in *" {
        designtime::read_run [run_text designtime_empty.txt "row phase_margin, met\n"]
    }
    expect_error "figure 'phase_margin_deg=nan' of loop at tt *" {
        designtime::read_run [run_text designtime_nan.txt "loop tt: phase_margin_deg=nan\n"]
    }
    expect_error "figure 'phase_margin_deg 60' of loop at tt *" {
        designtime::read_run [run_text designtime_garbled.txt "loop tt: phase_margin_deg 60\n"]
    }
    expect_error "figure 'settle_ns=7.4x' of ota_settle at tt *" {
        designtime::read_run [run_text designtime_garbled.txt "loop tt: phase_margin_deg=60\nota_settle tt: settle_ns=7.4x\n"]
    }
    expect_error "figure 'settle_ns=nan' of ota_settle at ss_hot *" {
        designtime::read_run [run_text designtime_nan.txt "loop ss_hot: phase_margin_deg=60\nota_settle ss_hot: gap_ps=140, settle_ns=nan\n"]
    }
    set schematic [designtime::read_run tests/cases/designtime_schematic.txt]
    set short [designtime::read_run [run_text designtime_short.txt \
        "loop tt: phase_margin_deg=63.2, cm_phase_margin_deg=71.0, loop_ugf_mhz=243.9\nloop ff_cold: phase_margin_deg=61.5, cm_phase_margin_deg=73.1, loop_ugf_mhz=290.2\n"]]
    expect_error "the extracted run has no ota_ac ugf_mhz at tt" {designtime::report $schematic $short}
    set one [designtime::read_run [run_text designtime_one.txt "loop tt: phase_margin_deg=63.2\n"]]
    expect_error "the runs hold different corners, tt, ff_cold against tt" {designtime::report $schematic $one}
}

puts "settling post step"

# Return a settling record's parameters with the ones it derives. The output slews linearly for the
# knee's fraction of the step, then closes the rest exponentially with the time constant that makes
# its error leave the 0.05% band for the last time at the chosen settling time after S4's edge.
proc settle_shape {options} {
    set shape [dict merge {sign 1 step 0.8 settle 6e-9 slew 0.5e9 knee 0.6 gap 150e-12
        length 20e-9 time_step 1e-12} $options]
    dict with shape {}
    set slewed [expr {$knee * $step / $slew}]
    set rest [expr {(1 - $knee) * $step}]
    set tau [expr {($settle - $slewed) / log($rest / (5e-4 * $step))}]
    return [dict merge $shape [dict create slewed $slewed rest $rest tau $tau]]
}

# Return the error at 7 ns in % and the 30 to 70% slew in V/ns that a record's formula gives
proc settle_by_hand {shape} {
    dict with shape {
        set error [expr {100 * $rest * exp(-(7e-9 - $slewed) / $tau) / $step}]
        set low [expr {0.3 * $step / $slew}]
        if {$knee >= 0.7} {
            set high [expr {0.7 * $step / $slew}]
        } else {
            set high [expr {$slewed + $tau * log($rest / (0.3 * $step))}]
        }
    }
    return [list $error [expr {0.4 * $step / ($high - $low) * 1e-9}]]
}

# Return a clock ramp's fraction of the way up, 100 ps long and centred on its edge
proc settle_ramp {time edge} {
    return [expr {min(1.0, max(0.0, ($time - $edge) / 100e-12 + 0.5))}]
}

# Write a settling record in the bench's layout. PHI1 falls through 0.9 V at 1 ns, S1's conductance
# falls from 0.1 S to a hundredth over the 50 ps before S4's edge less the gap, and PHI2 rises
# through 0.9 V at S4's edge, where the output starts its step from 0.
# S4's edge sits half a picosecond off the time grid, so that no chosen time falls on a sample and
# the post step's readings are not left to rounding.
proc settle_record {path options} {
    set shape [settle_shape $options]
    set edge 1.2005e-9
    set open [expr {$edge - [dict get $shape gap]}]
    dict with shape {}
    set channel [open $path w]
    puts $channel [format " %-15s %-15s %-15s %-15s %-15s %-15s " time out v(phi1) v(phi2) gp gn]
    set count [expr {round(($edge + $length) / $time_step)}]
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$k * $time_step}]
        set phi1 [expr {1.8 * (1 - [settle_ramp $time 1e-9])}]
        set phi2 [expr {1.8 * [settle_ramp $time $edge]}]
        set fall [expr {min(2.0, max(0.0, ($time - $open) / 50e-12 + 1))}]
        set conductance [expr {0.1 * pow(100, -$fall)}]
        set since [expr {$time - $edge}]
        if {$since <= 0} {
            set out 0.0
        } elseif {$since < $slewed} {
            set out [expr {$sign * $slew * $since}]
        } else {
            set out [expr {$sign * ($step - $rest * exp(-($since - $slewed) / $tau))}]
        }
        puts $channel [format " %.8e % .8e % .8e % .8e % .8e % .8e " \
            $time $out $phi1 $phi2 $conductance $conductance]
    }
    close $channel
}

# Run the post step as signoff does, on records written from parameters or given as text
proc settle_post {records} {
    set dir [file join [pwd] build tests settle_post]
    file delete -force $dir
    file mkdir $dir
    dict for {polarity source} $records {
        set path [file join $dir settle_$polarity.txt]
        if {[dict exists $source text]} {
            set channel [open $path w]
            puts -nonewline $channel [dict get $source text]
            close $channel
        } else {
            set sign [expr {$polarity eq "negative" ? -1 : 1}]
            settle_record $path [dict merge [dict create sign $sign] $source]
        }
    }
    set ::env(SIGNOFF_DIR) $dir
    if {[catch {exec tclsh benches/ota_settle.tcl 2>@1} output]} {
        error $output
    }
    return $output
}

proc settle_figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in '$output'"
    }
    return $value
}

case "settling at a known time, with its error at 7 ns and slew by hand" {
    set output [settle_post {positive {} negative {}}]
    set settle [settle_figure $output settle_ns]
    set error [settle_figure $output error_7ns_pct]
    set slew [settle_figure $output slew_v_per_ns]

    # By hand the error is the exponential's rest at 7 ns over the step, and the slew 40% of the step over its 30% to 70% time
    lassign [settle_by_hand [settle_shape {}]] error_hand slew_hand
    puts [format "      settles in %s ns, error %s%% read and %.4f%% by hand, slew %s V/ns read and %.3f V/ns by hand" \
        $settle $error $error_hand $slew $slew_hand]
    expect_near $settle 6.0 0.003
    expect_near $error $error_hand 0.0001
    expect_near $slew $slew_hand 0.001
    expect_near [settle_figure $output gap_ps] 150 1
}
case "a settling time just past 7.0 ns and one just under" {
    foreach {time over} {7.01e-9 1 6.99e-9 0} {
        set output [settle_post [dict create positive [list settle $time] negative [list settle $time]]]
        set settle [settle_figure $output settle_ns]
        puts [format "      %.2f ns reads %s ns" [expr {$time * 1e9}] $settle]
        expect_equal [expr {$settle > 7.0}] $over
    }
}
case "the worse polarity of each figure in either order" {
    # The late record settles last and has the larger error, the other has the shorter gap and the lesser slew
    set late {settle 6.6e-9 slew 0.4e9 gap 180e-12}
    set slow {settle 5.8e-9 slew 0.35e9 knee 0.8 gap 130e-12}
    lassign [settle_by_hand [settle_shape $late]] error
    foreach {positive negative} [list $late $slow $slow $late] {
        puts [format "      positive settling at %.1f ns, negative at %.1f ns" \
            [expr {[dict get $positive settle] * 1e9}] [expr {[dict get $negative settle] * 1e9}]]
        set output [settle_post [dict create positive $positive negative $negative]]
        expect_near [settle_figure $output settle_ns] 6.6 0.003
        expect_near [settle_figure $output error_7ns_pct] $error 0.0001
        expect_near [settle_figure $output gap_ps] 130 1
        expect_near [settle_figure $output slew_v_per_ns] 0.35 0.001
    }
}
case "a gap just under 100 ps fails and one just over passes" {
    puts "      99 ps on the negative side"
    expect_error "*S1 opens only 99.* ps before S4's gate crosses 0.9 V, under 100 ps*" {
        settle_post {positive {} negative {gap 99e-12}}
    }
    puts "      101 ps on the negative side"
    set output [settle_post {positive {} negative {gap 101e-12}}]
    set gap [settle_figure $output gap_ps]
    puts "      reads $gap ps"
    expect_near $gap 101 1
}
case "an output still drifting at the end never settles" {
    expect_error "*still outside its band*never settles*" {
        settle_post {positive {settle 30e-9} negative {}}
    }
}
case "a missing or garbled settling record stops the post step" {
    puts "      a missing record"
    expect_error "*no readable record at *settle_negative.txt*" {settle_post {positive {}}}
    puts "      an empty record and one with other columns"
    expect_error "*settle_positive.txt is empty*" {settle_post {positive {text ""} negative {}}}
    expect_error "*settle_negative.txt has header 'time out v(phi1) v(phi2) gp'*" {
        settle_post {positive {} negative {text " time out v(phi1) v(phi2) gp\n 0 0 1.8 0 0.1\n 1e-9 0 1.8 0 0.1\n"}}
    }
    puts "      a value that is not a number and time running backwards"
    set header " time out v(phi1) v(phi2) gp gn\n"
    expect_error "*settle_positive.txt line 3: 'nan' is not a number*" {
        settle_post [dict create positive [list text "$header 0 0 1.8 0 0.1 0.1\n 1e-9 nan 1.8 0 0.1 0.1\n"] negative {}]
    }
    expect_error "*settle_negative.txt line 4: 0.5e-9 runs backwards*" {
        settle_post [dict create positive {} negative [list text \
            "$header 0 0 1.8 0 0.1 0.1\n 1e-9 0 1.8 0 0.1 0.1\n 0.5e-9 0 1.8 0 0.1 0.1\n"]]
    }
}

# Write these records at the bench's largest time step, 10 ps, where the post step's readings
# at samples rather than crossings are a step off in the passing direction
case "a late exit between the bench's 10 ps samples reads late" {
    set output [settle_post {positive {settle 7.006e-9 time_step 10e-12} negative {time_step 10e-12}}]
    set settle [settle_figure $output settle_ns]
    puts "      7.006 ns reads $settle ns"
    if {$settle <= 7.0} {
        error "the post step reads an exit at 7.006 ns as $settle ns"
    }
}
case "a short gap between the bench's 10 ps samples fails" {
    catch {settle_post {positive {time_step 10e-12} negative {gap 95e-12 time_step 10e-12}}} output
    regexp -line {^gap_ps = (\S+)$} $output -> gap
    puts "      95 ps reads $gap ps"
    if {![string match "*S1 opens only*under 100 ps*" $output]} {
        error "the post step passes a 95 ps gap as $gap ps"
    }
}
