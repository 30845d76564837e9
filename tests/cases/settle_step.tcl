# Hold loop step against the two-pole model

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizing equations.tcl]
source [file join $root sizing params.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Take the loop bench's tt run and an output folder from the command line
lassign $argv run out
if {$run eq ""} {
    set run [file join $root build signoff sample_hold.sim.loop spec loop tt]
}
if {$out eq ""} {
    set out [file join $root build settle_step]
}
set run [file normalize $run]
set out [file normalize $out]
foreach name {run.sp cells.spice post.log} {
    if {![file exists [file join $run $name]]} {
        puts stderr "settle_step: no $name in $run; run signoff sim signoff/sample_hold.toml loop first"
        exit 1
    }
}

# Read the crossover and margin that the loop bench printed in the same run
set post [read_text [file join $run post.log]]
foreach {name pattern} {margin phase_margin_deg crossover loop_ugf_mhz} {
    if {![regexp "\\m$pattern\\s*=\\s*(\\S+)" $post -> value]} {
        puts stderr "settle_step: the loop run printed no $pattern"
        exit 1
    }
    set $name [::sizing::number $pattern $value]
}

# Put the bench's header, with its models and cells, before the step deck
set header {}
foreach line [split [read_text [file join $run run.sp]] \n] {
    lappend header $line
    if {$line eq ".include cells.spice"} {
        break
    }
}
if {[lindex $header end] ne ".include cells.spice"} {
    puts stderr "settle_step: [file join $run run.sp] includes no cells.spice"
    exit 1
}
set band [dict get $sizing settle_error]
set body [join [lrange [split [read_text [file join $root tests cases settle_step.sp]] \n] 1 end] \n]

# Copy the loop bench's network in, from its swing parameter through the CMFB servo
set bench [read_text [file join $root benches loop.sp]]
if {![regexp {(?n)^\.param swing=(?:.|\n)*?^Rcm .*$} $bench network]} {
    puts stderr "settle_step: benches/loop.sp has no network from .param swing to the servo's Rcm"
    exit 1
}
if {![regsub {(?n)^\* NETWORK$} $body $network body]} {
    puts stderr "settle_step: the deck has no NETWORK line"
    exit 1
}
if {![regsub {let band = \S+ \*} $body "let band = $band *" body]} {
    puts stderr "settle_step: the deck sets no band"
    exit 1
}
file mkdir $out
file copy -force [file join $run cells.spice] [file join $root .spiceinit] $out
write_text [file join $out settle_step.sp] "[join $header \n]\n$body"

# Run the step
puts "settle_step: ngspice on [file join $out settle_step.sp]"
cd $out
if {[catch {exec ngspice -b settle_step.sp > settle_step.log 2>@1} message]} {
    puts stderr "settle_step: ngspice failed: $message"
    exit 1
}
set log [read_text settle_step.log]
foreach name {step_mv settle_ns} {
    if {![regexp "\\m$name\\s*=\\s*(\\S+)" $log -> value]} {
        puts stderr "settle_step: ngspice printed no $name"
        exit 1
    }
    set $name [::sizing::number $name $value]
}

# Compare the transient with both models at the same crossover
set loop [::sizing::two_pole_loop [expr {$crossover * 1e6}] $margin]
set two [expr {[::sizing::two_pole_settle $loop $band] * 1e9}]
set one [expr {log(1.0 / $band) / (2.0 * acos(-1) * $crossover * 1e6) * 1e9}]
puts [format "settle_step: %.2f mV step settles to %g%% in %.2f ns" $step_mv [expr {$band * 100}] $settle_ns]
puts [format "settle_step: two poles at %.2f MHz and %.2f degrees take %.2f ns, %.2f times as long as the transient" \
    $crossover $margin $two [expr {$two / $settle_ns}]]
puts [format "settle_step: one pole at %.2f MHz takes %.2f ns" $crossover $one]
