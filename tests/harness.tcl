# Test harness

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require rechold
source [file join $root benches figures.tcl]

set passed 0
set failed 0
set missed {}
set failures {}

# Cases known to fail, kept in and reported without failing the run
set listed_misses {}

proc case {name body} {
    global passed failed missed failures listed_misses
    set code [catch {uplevel 1 $body} message]
    if {$code == 0} {
        puts "ok    $name"
        incr passed
    } elseif {$name in $listed_misses} {
        puts "miss  $name (listed): $message"
        lappend missed $name
    } else {
        puts "FAIL  $name: $message"
        incr failed
        lappend failures $name
    }
}

proc expect_error {pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, expected one matching '$pattern'"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

proc expect_equal {got want} {
    if {$got ne $want} {
        error "got '$got', want '$want'"
    }
}

proc expect_near {got want tolerance} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        error "got $got, want $want within $tolerance"
    }
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Print the tally and leave with its verdict
proc finish {} {
    global passed failed missed failures
    puts ""
    if {[llength $missed]} {
        puts "listed misses: [llength $missed] ([join $missed {, }])"
    }
    if {[llength $failures]} {
        puts "failures: [join $failures {, }]"
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed ? 1 : 0}]
}
