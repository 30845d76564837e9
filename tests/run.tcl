# Rechold test runner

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

set pair {device nfet_01v8 w 1 l 0.5 fingers 2}
set mirror {device nfet_01v8 w 1 l 0.5 cascode_w 2 cascode_l 1 ratio 2}
set ring {type nwell device pfet_01v8 w 1 l 0.5}

puts "parameter checks"
case "ABBA takes an even unit count" {
    rechold::diff_pair::plan p [dict merge $pair {fingers 2}]
    expect_error "fingers: ABBA needs an even number*" {
        rechold::diff_pair::plan p [dict merge $pair {fingers 3}]
    }
}
case "cross rows take an even unit count" {
    rechold::diff_pair::plan p [dict merge $pair {fingers 4 pattern cross}]
    expect_error "fingers: cross needs an even number*" {
        rechold::diff_pair::plan p [dict merge $pair {fingers 6 unit_fingers 2 pattern cross}]
    }
}
case "ABAB takes an odd unit count" {
    rechold::diff_pair::plan p [dict merge $pair {fingers 3 pattern ABAB}]
}
case "fingers must fill whole units" {
    expect_error "fingers: 6 is not a multiple of unit_fingers 4" {
        rechold::diff_pair::plan p [dict merge $pair {fingers 6 unit_fingers 4}]
    }
}
case "finger width just under the kit minimum" {
    rechold::diff_pair::plan p [dict merge $pair {w 0.42}]
    expect_error "w: 0.415 um is outside 0.42 to 100 um*" {
        rechold::diff_pair::plan p [dict merge $pair {w 0.415}]
    }
}
case "pfet_01v8_lvt length just under its model" {
    rechold::diff_pair::plan p [dict merge $pair {device pfet_01v8_lvt l 0.35}]
    expect_error "l: 0.345 um has no model for pfet_01v8_lvt*" {
        rechold::diff_pair::plan p [dict merge $pair {device pfet_01v8_lvt l 0.345}]
    }
}
case "nfet length just under its model" {
    rechold::diff_pair::plan p [dict merge $pair {device nfet_01v8_lvt l 0.15}]
    expect_error "l: 0.145 um has no model*" {
        rechold::diff_pair::plan p [dict merge $pair {device nfet_01v8_lvt l 0.145}]
    }
}
case "length off the 5 nm grid" {
    expect_error "l: 0.5025 um is off the 5 nm grid" {
        rechold::diff_pair::plan p [dict merge $pair {l 0.5025}]
    }
}
case "short fingers are one to a device" {
    rechold::diff_pair::plan p [dict merge $pair {l 0.26 fingers 4 unit_fingers 2}]
    expect_error "unit_fingers: fingers shorter than 0.26 um*" {
        rechold::diff_pair::plan p [dict merge $pair {l 0.255 fingers 4 unit_fingers 2}]
    }
}
case "unknown device nokit" {
    expect_error "device: unknown device 'nokit'*" {
        rechold::diff_pair::plan p [dict merge $pair {device nokit}]
    }
    expect_error "device: unknown device 'nokit'*" {
        rechold::cascode_mirror::plan m [dict merge $mirror {cascode_device nokit}]
    }
    expect_error "device: unknown device 'nokit'*" {
        rechold::guard_ring::plan r [dict merge $ring {device nokit}]
    }
}
case "mirror ratio of zero" {
    rechold::cascode_mirror::plan m [dict merge $mirror {ratio 1}]
    expect_error "ratio: 0 is below 1" {
        rechold::cascode_mirror::plan m [dict merge $mirror {ratio 0}]
    }
}
case "mirror with no outputs" {
    expect_error "outputs: 0 is below 1" {
        rechold::cascode_mirror::plan m [dict merge $mirror {outputs 0}]
    }
}
case "cascode of the other polarity" {
    expect_error "cascode_device: pfet_01v8 and nfet_01v8 are of opposite polarity" {
        rechold::cascode_mirror::plan m [dict merge $mirror {cascode_device pfet_01v8}]
    }
}
case "cascode length just under its model" {
    rechold::cascode_mirror::plan m {device pfet_01v8 w 1 l 0.5 cascode_device pfet_01v8_lvt cascode_l 0.35 ratio 1}
    expect_error "cascode_l: 0.3 um has no model for pfet_01v8_lvt*" {
        rechold::cascode_mirror::plan m {device pfet_01v8 w 1 l 0.5 cascode_device pfet_01v8_lvt cascode_l 0.3 ratio 1}
    }
}
case "contact pitch just under the rule" {
    rechold::diff_pair::plan p [dict merge $pair {pitch 0.36}]
    expect_error "pitch: 0.355 um is under*" {
        rechold::diff_pair::plan p [dict merge $pair {pitch 0.355}]
    }
}
case "ring width just under a contacted tap" {
    rechold::guard_ring::plan r [dict merge $ring {ring_width 0.29}]
    expect_error "ring_width: 0.285 um is under*" {
        rechold::guard_ring::plan r [dict merge $ring {ring_width 0.285}]
    }
}
case "ring type must tap the bulk" {
    expect_error "guard: a pfet group needs an nwell ring*" {
        rechold::diff_pair::plan p [dict merge $pair {device pfet_01v8 guard ptap}]
    }
    expect_error "guard: an nwell ring can't tap*" {
        rechold::diff_pair::plan p [dict merge $pair {guard nwell}]
    }
    expect_error "type: a ptap ring can't tap the bulk of pfet_01v8" {
        rechold::guard_ring::plan r [dict merge $ring {type ptap}]
    }
}
case "dummies at both ends of every row" {
    expect_error "dummies: 0 is below 1" {
        rechold::diff_pair::plan p [dict merge $pair {dummies 0}]
    }
}
case "missing, unknown and garbled parameters" {
    expect_error "fingers: required parameter of diff_pair is missing" {
        rechold::diff_pair::plan p [dict remove $pair fingers]
    }
    expect_error "widht: unknown parameter of diff_pair" {
        rechold::diff_pair::plan p [dict merge $pair {widht 2}]
    }
    expect_error "w: 'abc' is not a number" {
        rechold::diff_pair::plan p [dict merge $pair {w abc}]
    }
    expect_error "*parameters are not a dictionary" {
        rechold::diff_pair::plan p {device nfet_01v8 w}
    }
    expect_error "cell: '2pair' is not a valid cell or net name" {
        rechold::diff_pair::plan 2pair $pair
    }
}

puts "subcircuit writer"
case "ABBA pair subcircuit" {
    expect_equal [rechold::subckt_text [rechold::diff_pair::plan pair_small $pair]] \
        [read_file tests/cases/pair_small.spice]
}
case "cascode mirror subcircuit" {
    expect_equal [rechold::subckt_text [rechold::cascode_mirror::plan mirror_small $mirror]] \
        [read_file tests/cases/mirror_small.spice]
}
case "guard ring probe subcircuit" {
    expect_equal [rechold::subckt_text [rechold::guard_ring::plan ring_small $ring]] \
        [read_file tests/cases/ring_small.spice]
}
case "device counts by kind" {
    set plan [rechold::cascode_mirror::plan m $mirror]
    expect_equal [rechold::device_count $plan active] 6
    expect_equal [rechold::device_count $plan dummy] 4
}

puts "unit placement"
case "interleave keeps each group centred" {
    expect_equal [rechold::interleave {I 1 2} {2 4 4}] {1 2 I 1 2 2 1 I 2 1}
    expect_equal [rechold::interleave {I 1} {1 2}] {1 I 1}
    set sequence [rechold::interleave {I 1 2} {2 6 6}]
    foreach label {I 1 2} {
        set positions [lsearch -all $sequence $label]
        set centre [expr {([tcl::mathop::+ {*}$positions] / double([llength $positions]))}]
        expect_near $centre [expr {([llength $sequence] - 1) / 2.0}] 1e-9
    }
}

puts "bench figures"
case "ratio error by hand" {
    # 808.1 uA against 8 x 100 uA is 1.0125 percent
    expect_near [figures::ratio_error_pct 100e-6 {808.1e-6 800e-6} 8] 1.0125 1e-9
}
case "ratio error takes the worst output in either order" {
    expect_near [figures::ratio_error_pct 100e-6 {800e-6 791.9e-6} 8] 1.0125 1e-9
    expect_near [figures::ratio_error_pct 100e-6 {791.9e-6 800e-6} 8] 1.0125 1e-9
    expect_near [figures::ratio_error_pct 100e-6 {804e-6 791.9e-6} 8] 1.0125 1e-9
    expect_near [figures::ratio_error_pct 100e-6 {791.9e-6 804e-6} 8] 1.0125 1e-9
}
case "ratio error just past the limit stays past it" {
    set figure [figures::ratio_error_pct 100e-6 {808.08e-6} 8]
    if {!($figure > 1.0)} {
        error "1.01 percent read as $figure"
    }
}
case "ratio error of a dead mirror is a failing figure" {
    expect_near [figures::ratio_error_pct 100e-6 {0.0} 8] 100.0 1e-9
    expect_equal [figures::ratio_error_pct 0.0 {800e-6} 8] 1e6
}
case "run records that are missing or garbled" {
    set values [figures::read_log tests/cases/mirror_run.txt]
    expect_equal [figures::take $values {i_in i_out2}] {1.0000000000e-04 8.000000000e-04}
    expect_error "figure i_out3 is missing*" {figures::take $values i_out3}
    expect_error "no readable run record*" {figures::read_log tests/cases/none.txt}
    expect_error "figure i_out1 reads 'nan'*" {
        figures::take [figures::read_log tests/cases/mirror_garbled.txt] i_out1
    }
}

# Run the mirror post step as signoff does, from a run folder
proc post_step {log cell} {
    set dir [file join [pwd] build tests post]
    file delete -force $dir
    file mkdir $dir
    if {$log ne ""} {
        file copy $log [file join $dir run.log]
    }
    set ::env(SIGNOFF_DIR) $dir
    set script [file join [pwd] benches mirror_ratio.tcl]
    set here [pwd]
    cd tests/cases
    set code [catch {exec tclsh $script $cell 2>@1} output]
    cd $here
    if {$code} {
        error $output
    }
    return $output
}
case "mirror post step prints the worst error" {
    expect_equal [post_step tests/cases/mirror_run.txt mirror_case] "ratio_error_pct = 1.0125"
}
case "mirror post step fails on a missing or garbled record" {
    expect_error "*no readable run record*" {post_step "" mirror_case}
    expect_error "*reads 'nan'*" {post_step tests/cases/mirror_garbled.txt mirror_case}
    expect_error "*no cell script*" {post_step tests/cases/mirror_run.txt mirror_none}
}

puts "offset measurement against a planted offset"
# Run the pair offset bench on the pair's own subcircuit with 2 mV added to gate A
proc planted_offset {millivolts} {
    set dir [file join [pwd] build tests offset]
    file mkdir $dir
    set deck [read_file benches/pair_offset.sp]
    set lines [split $deck \n]
    set title [lindex $lines 0]
    set body [join [lrange $lines 1 end] \n]
    if {![regsub {Ega ga cm id 0 0.5} $body "Ega gp cm id 0 0.5\nVplant ga gp [expr {$millivolts / 1000.0}]" body]} {
        error "the bench no longer drives gate A as this case expects"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set path [file join $dir planted.sp]
    set channel [open $path w]
    puts $channel "$title\n.lib $models tt\n.param vdd = 1.8\n.include [file join [pwd] build spice pair_ota.spice]\n$body"
    close $channel
    set log [exec ngspice -b $path 2>@1]
    if {![regexp {offset_mv\s*=\s*(\S+)} $log -> value]} {
        error "ngspice printed no offset_mv"
    }
    return $value
}
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
case "offset bench reads a planted 2 mV with its sign" {
    set base [planted_offset 0]
    set planted [planted_offset 2]
    expect_near [expr {$planted - $base}] -2.0 0.05
}

puts ""
if {[llength $missed]} {
    puts "listed misses: [llength $missed] ([join $missed {, }])"
}
if {[llength $failures]} {
    puts "failures: [join $failures {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
