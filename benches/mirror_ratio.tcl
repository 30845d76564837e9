# Mirror ratio post step

source [file join [file dirname [info script]] figures.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/mirror_ratio.tcl CELL"
    exit 2
}
set cell [lindex $argv 0]
if {[catch {
    set values [figures::read_log [file join $env(SIGNOFF_DIR) run.log]]
    set ratio [figures::cell_param $cell ratio]
    set outputs [figures::cell_param $cell outputs]
    set names {}
    for {set k 1} {$k <= $outputs} {incr k} {
        lappend names i_out$k
    }
    set input [lindex [figures::take $values i_in] 0]
    set currents [figures::take $values $names]
    set worst [figures::ratio_error_pct $input $currents $ratio]
} message]} {
    puts stderr "mirror_ratio: $message"
    exit 1
}
puts [format "ratio_error_pct = %.6g" $worst]
