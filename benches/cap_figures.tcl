# Capacitor array post step

source [file join [file dirname [info script]] figures.tcl]

if {[catch {
    set values [figures::read_log [file join $env(SIGNOFF_DIR) run.log]]
    lassign [figures::take $values {c_a_ff c_b_ff}] a b
    set totals [figures::take $values {total_a_ff total_b_ff}]
    set owns [figures::take $values {own_a_ff own_b_ff}]
    set ratio [figures::pair_error_pct $a $b]
    lassign [figures::worst_parasitic $totals $owns] parasitic share
} message]} {
    puts stderr "cap_figures: $message"
    exit 1
}
puts [format "ratio_error_pct = %.6g" $ratio]
puts [format "top_parasitic_ff = %.6g" $parasitic]
puts [format "top_parasitic_pct = %.6g" $share]
