# Rechold test runner

source [file join [file dirname [file normalize [info script]]] harness.tcl]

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
case "finger width just past the latch-up distance" {
    rechold::diff_pair::plan p [dict merge $pair {w 20}]
    expect_error "w: fingers over 20 um*" {
        rechold::diff_pair::plan p [dict merge $pair {w 20.05}]
    }
    expect_error "cascode_w: fingers over 20 um*" {
        rechold::cascode_mirror::plan m [dict merge $mirror {cascode_w 20.05}]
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

puts "capacitor array"
set caps {w 5 l 5 rows 4 columns 4 groups {A 2 B 2} map {DDDD DABD DBAD DDDD}}
case "unit size just past the kit unit's range" {
    rechold::cap_array::plan c [dict merge $caps {w 2 l 30}]
    expect_error "w: 1.995 um is outside*" {rechold::cap_array::plan c [dict merge $caps {w 1.995}]}
    expect_error "l: 30.005 um is outside*" {rechold::cap_array::plan c [dict merge $caps {l 30.005}]}
    expect_error "w: 5.002 um is off the 5 nm grid" {rechold::cap_array::plan c [dict merge $caps {w 5.002}]}
}
case "unit spacing just under separate plates' need" {
    rechold::cap_array::plan c [dict merge $caps {spacing 3.0}]
    expect_error "spacing: 2.995 um between units is under the 3.0 um*" {
        rechold::cap_array::plan c [dict merge $caps {spacing 2.995}]
    }
}
case "track, shield and ring just past their limits" {
    rechold::cap_array::plan c [dict merge $caps {track_width 0.4 shield met2}]
    expect_error "track_width: 0.395 um is under*" {rechold::cap_array::plan c [dict merge $caps {track_width 0.395}]}
    expect_error "shield: 'met3' is not one of met1, met2" {rechold::cap_array::plan c [dict merge $caps {shield met3}]}
    expect_error "ring: 0 is below 1" {rechold::cap_array::plan c [dict merge $caps {ring 0}]}
    expect_error "rows: 2 is below 3" {
        rechold::cap_array::plan c [dict merge $caps {rows 2 map {DDDD DDDD}}]
    }
}
case "a map with one group or a wrong count names the group" {
    expect_error "groups: two or more groups*" {
        rechold::cap_array::plan c [dict merge $caps {groups {A 4} map {DDDD DAAD DAAD DDDD}}]
    }
    expect_error "group B: 1 units in the map, 2 asked" {
        rechold::cap_array::plan c [dict merge $caps {map {DDDD DABD DDAD DDDD}}]
    }
    expect_error "group A: 3 units in the map, 2 asked" {
        rechold::cap_array::plan c [dict merge $caps {groups {A 2 B 1} map {DDDD DABD DAAD DDDD}}]
    }
}
case "centroid just past half a pitch names the group" {
    rechold::cap_array::plan c {w 5 l 5 rows 3 columns 4 groups {A 1 B 1} map {DDDD DABD DDDD}}
    expect_error "group A: centroid is -0.667 pitches across*" {
        rechold::cap_array::plan c {w 5 l 5 rows 4 columns 5 groups {A 3 B 3} map {DDDDD DAABD DABBD DDDDD}}
    }
    expect_error "group B: centroid is 0.667 pitches across*" {
        rechold::cap_array::plan c {w 5 l 5 rows 4 columns 5 groups {B 3 A 3} map {DDDDD DAABD DABBD DDDDD}}
    }
}
case "a unit in the dummy ring or an unknown letter stops the build" {
    expect_error "group A: a unit at row 3, column 1 sits in the dummy ring" {
        rechold::cap_array::plan c [dict merge $caps {map {DADD DABD DBAD DDDD}}]
    }
    expect_error "map: letter 'X' at row 0, column 0*" {
        rechold::cap_array::plan c [dict merge $caps {map {DDDD DABD DBAD XDDD}}]
    }
    expect_error "map: row 'DABDD' is not 4 units long" {
        rechold::cap_array::plan c [dict merge $caps {map {DDDD DABDD DBAD DDDD}}]
    }
    expect_error "map: 3 rows given*" {
        rechold::cap_array::plan c [dict merge $caps {map {DDDD DABD DBAD}}]
    }
}
case "capacitor array subcircuit" {
    expect_equal [rechold::subckt_text [rechold::cap_array::plan cap_case $caps]] \
        [read_file tests/cases/cap_small.spice]
    set plan [rechold::cap_array::plan c $caps]
    expect_equal [rechold::device_count $plan active] 4
    expect_equal [rechold::device_count $plan dummy] 12
}
case "unit capacitance by hand" {
    # 2.0 fF/um2 times 25 um2 and 0.19 fF/um times 20 um
    expect_near [rechold::cap_array::unit_ff 5 5] 53.8 1e-9
    expect_near [rechold::cap_array::unit_ff 19.175 19.175] 749.93 0.01
}

puts "shielded route"
set route {path {0 0 40 0 40 20} layer met2 aggressor {20 0}}
case "a route needs two points along the axes" {
    rechold::shielded_route::plan r $route
    expect_error "path: a route needs two points or more, not 1" {
        rechold::shielded_route::plan r [dict merge $route {path {0 0} aggressor {}}]
    }
    expect_error "path: segment 2 from (40, 0) to (45, 20) is diagonal" {
        rechold::shielded_route::plan r [dict merge $route {path {0 0 40 0 45 20}}]
    }
    expect_error "path: segment 1 has no length" {
        rechold::shielded_route::plan r [dict merge $route {path {0 0 0 0 40 0}}]
    }
    expect_error "path: 'x' is not a number" {
        rechold::shielded_route::plan r [dict merge $route {path {0 0 x 0}}]
    }
    expect_error "path: '0 0 40' is not a list of x y pairs" {
        rechold::shielded_route::plan r [dict merge $route {path {0 0 40}}]
    }
}
case "a layer with no neighbour for a plane or the crossing line" {
    expect_error "layer: met5 has no layer above for its upper plane" {
        rechold::shielded_route::plan r [dict merge $route {layer met5 width 1.6 spacing 1.6 aggressor {}}]
    }
    expect_error "layer: li1 has no layer below for its lower plane" {
        rechold::shielded_route::plan r [dict merge $route {layer li1 aggressor {}}]
    }
    expect_error "layer: met4 has no layer above for its aggressor" {
        rechold::shielded_route::plan r [dict merge $route {layer met4 shield_width 1.6}]
    }
    expect_error "layer: unknown layer 'met7'*" {
        rechold::shielded_route::plan r [dict merge $route {layer met7}]
    }
    rechold::shielded_route::plan r [dict merge $route {layer li1 shielded 0 aggressor {}}]
}
case "widths and spacing just under the layer's rules" {
    rechold::shielded_route::plan r [dict merge $route {layer met3 width 0.3 spacing 0.3 aggressor_width 1.6}]
    expect_error "width: 0.295 um is under the 0.3 um that met3 allows" {
        rechold::shielded_route::plan r [dict merge $route {layer met3 width 0.295}]
    }
    expect_error "spacing: 0.135 um is under the 0.14 um that met2 allows" {
        rechold::shielded_route::plan r [dict merge $route {spacing 0.135}]
    }
    expect_error "shield_width: 0.495 um is under the 0.5 um*" {
        rechold::shielded_route::plan r [dict merge $route {shield_width 0.495}]
    }
    expect_error "aggressor_width: 1.595 um is under the 1.6 um that met5 allows" {
        rechold::shielded_route::plan r [dict merge $route {layer met3 aggressor_width 1.595}]
    }
}
case "the crossing line must cross a segment" {
    expect_error "aggressor: (40 0) is not inside a segment of the path" {
        rechold::shielded_route::plan r [dict merge $route {aggressor {40 0}}]
    }
    expect_error "aggressor: '1 2 3' is not one x y point" {
        rechold::shielded_route::plan r [dict merge $route {aggressor {1 2 3}}]
    }
}
case "route subcircuit joins two units" {
    expect_equal [rechold::subckt_text [rechold::shielded_route::plan route_case $route]] \
        [read_file tests/cases/route_small.spice]
    set plan [rechold::shielded_route::plan r [dict merge $route {ends open aggressor {}}]]
    expect_equal [dict get $plan ports] {ROUTE SHIELD}
    expect_equal [rechold::device_count $plan] 0
}

puts "transmission gate"
set gate {n_w 10 n_fingers 2 p_w 10 p_fingers 2}
case "switch sizes just past their models and the latch-up distance" {
    rechold::transmission_gate::plan t $gate
    expect_error "n_w: fingers over 20 um*" {rechold::transmission_gate::plan t [dict merge $gate {n_w 20.005}]}
    expect_error "n_l: 0.145 um has no model for nfet_01v8_lvt*" {
        rechold::transmission_gate::plan t [dict merge $gate {n_l 0.145}]
    }
    expect_error "p_l: 0.345 um has no model for pfet_01v8_lvt*" {
        rechold::transmission_gate::plan t [dict merge $gate {p_l 0.345}]
    }
    expect_error "n_fingers: 0 is below 1" {rechold::transmission_gate::plan t [dict merge $gate {n_fingers 0}]}
    expect_error "dummies: 0 is below 1" {rechold::transmission_gate::plan t [dict merge $gate {dummies 0}]}
}
case "each side takes its own polarity" {
    expect_error "n_device: pfet_01v8 is not an n-channel device" {
        rechold::transmission_gate::plan t [dict merge $gate {n_device pfet_01v8}]
    }
    expect_error "p_device: nfet_01v8_lvt is not a p-channel device" {
        rechold::transmission_gate::plan t [dict merge $gate {p_device nfet_01v8_lvt}]
    }
    expect_error "device: unknown device 'nokit_nfet'*" {
        rechold::transmission_gate::plan t [dict merge $gate {n_device nokit_nfet}]
    }
}
case "the nfet form has no pfet side" {
    set plan [rechold::transmission_gate::plan t {form nfet n_w 10 n_fingers 2}]
    expect_equal [dict get $plan ports] {A B CLK VSS}
    expect_error "p_fingers: the nfet form has no pfet*" {
        rechold::transmission_gate::plan t [dict merge $gate {form nfet}]
    }
    expect_error "form: 'pass' is not one of gate, nfet" {
        rechold::transmission_gate::plan t [dict merge $gate {form pass}]
    }
}
case "transmission gate subcircuit" {
    expect_equal [rechold::subckt_text [rechold::transmission_gate::plan tg_case $gate]] \
        [read_file tests/cases/tg_small.spice]
    set plan [rechold::transmission_gate::plan t $gate]
    expect_equal [rechold::device_count $plan active] 4
    expect_equal [rechold::device_count $plan dummy] 4
}

puts "bootstrap switch"
set boot {switch_w 10 switch_fingers 4}
case "switch sizes just past their model and the latch-up distance" {
    rechold::bootstrap_switch::plan b $boot
    expect_error "switch_w: fingers over 20 um*" {rechold::bootstrap_switch::plan b [dict merge $boot {switch_w 20.005}]}
    expect_error "switch_l: 0.145 um has no model for nfet_01v8*" {
        rechold::bootstrap_switch::plan b [dict merge $boot {switch_l 0.145}]
    }
    expect_error "switch_fingers: 0 is below 1" {rechold::bootstrap_switch::plan b [dict merge $boot {switch_fingers 0}]}
    expect_error "cb_units: 3 units a half is not one of 1, 2, 4" {
        rechold::bootstrap_switch::plan b [dict merge $boot {cb_units 3}]
    }
    expect_error "cb_unit: 1.995 is below 2" {rechold::bootstrap_switch::plan b [dict merge $boot {cb_unit 1.995}]}
    expect_error "load_unit: 30.005 is above 30" {rechold::bootstrap_switch::plan b [dict merge $boot {load_unit 30.005}]}
}
case "bootstrap subcircuit puts Cb between CT and CB and S1 in its own well" {
    set text [rechold::subckt_text [rechold::bootstrap_switch::plan boot_case $boot]]
    expect_equal [lindex [split $text \n] 2] ".subckt boot_case IN OUT PHI PHIB VDD VSS"
    expect_equal [llength [regexp -all -inline {\n XC\d+ CT CB } "\n[string map {\n "\n "} $text]"]] 2
    expect_equal [llength [regexp -all -inline {OUT G IN W sky130_fd_pr__nfet_01v8 w=10 l=0.15} $text]] 4
    expect_equal [llength [regexp -all -inline {\nXC\d+ PHI VSS } $text]] 1
}

puts "stress post step"
source [file join $root benches boot_stress.tcl]
case "terminal pairs of every device and the capacitor" {
    expect_equal [lsort [stress::read_pairs tests/cases/stress_pairs.spice A:B]] \
        {{A B} {A G} {A VSS} {B G} {B VSS} {G VSS}}
    expect_error "capacitor 'AB' is not two nets*" {stress::read_pairs tests/cases/stress_pairs.spice AB}
    expect_error "no readable subcircuit*" {stress::read_pairs tests/cases/none.spice A:B}
}
case "worst pair in either column order" {
    set record [stress::read_nodes tests/cases/stress_nodes.txt]
    expect_equal [lindex [stress::greatest [stress::worst_pairs $record {{A G} {B G}} 0]] 0] {B G}
    expect_equal [lindex [stress::greatest [stress::worst_pairs $record {{B G} {A G}} 0]] 0] {B G}
    expect_near [lindex [stress::greatest [stress::worst_pairs $record {{A G} {B G}} 0]] 1] 1.8 1e-9
    expect_near [lindex [stress::greatest [stress::worst_pairs $record {{A G}} 0]] 1] 1.7 1e-9
}
case "a window leaves out the samples before it" {
    set record [stress::read_nodes tests/cases/stress_nodes.txt]
    expect_near [lindex [stress::greatest [stress::worst_pairs $record {{A G}} 3e-9]] 1] 0.1 1e-9
    expect_error "no sample between*" {stress::worst_pairs $record {{A G}} 5e-9}
}
case "edges through half the supply" {
    set record [stress::read_nodes tests/cases/stress_nodes.txt]
    expect_equal [lmap edge [stress::edges $record {PHI PHIB} 1.8] {lrange $edge 1 2}] \
        {{PHI rising} {PHIB falling} {PHI falling} {PHIB rising}}
}

# Run the stress post step as signoff does, from a run folder
proc stress_post {table} {
    set dir [file join [pwd] build tests stress_post]
    file delete -force $dir
    file mkdir $dir
    if {$table ne ""} {
        file copy $table [file join $dir nodes.txt]
    }
    set ::env(SIGNOFF_DIR) $dir
    if {[catch {exec tclsh benches/boot_stress.tcl tests/cases/stress_pairs.spice A:B G 0 2>@1} output]} {
        error $output
    }
    return $output
}
case "stress post step keeps a pair just past 1.8 V" {
    set output [stress_post tests/cases/stress_past.txt]
    if {![regexp {boot_stress_v = (\S+)} $output -> value]} {
        error "no boot_stress_v in '$output'"
    }
    expect_equal $value 1.8001
}
case "stress post step fails on a missing or garbled record" {
    expect_error "*no readable node record*" {stress_post ""}
    expect_error "*'nan' is not a number*" {stress_post tests/cases/stress_garbled.txt}
    expect_error "*no header of vector names*" {stress_post tests/cases/stress_pairs.spice}
}

puts "capacitor and route figures"
case "pair error in either order" {
    expect_near [figures::pair_error_pct 3003 2997] 0.2 1e-9
    expect_near [figures::pair_error_pct 2997 3003] 0.2 1e-9
    expect_equal [figures::pair_error_pct 0 0] 1e6
}
case "worst parasitic in either order" {
    expect_equal [figures::worst_parasitic {110 140} {100 100}] {40 40.0}
    expect_equal [figures::worst_parasitic {140 110} {100 100}] {40 40.0}
    expect_error "parasitic: 1 totals for 2 own parts" {figures::worst_parasitic {1} {1 2}}
}

# Run the capacitor post step as signoff does, from a run folder
proc cap_post {log} {
    set dir [file join [pwd] build tests cap_post]
    file delete -force $dir
    file mkdir $dir
    if {$log ne ""} {
        file copy $log [file join $dir run.log]
    }
    set ::env(SIGNOFF_DIR) $dir
    if {[catch {exec tclsh benches/cap_figures.tcl 2>@1} output]} {
        error $output
    }
    return $output
}
case "capacitor post step keeps a figure just past each limit" {
    set lines [split [cap_post tests/cases/cap_past.txt] \n]
    expect_equal [lindex $lines 0] "ratio_error_pct = 0.1002"
    expect_equal [lindex $lines 1] "top_parasitic_ff = 75.1"
}
case "capacitor post step fails on a missing or garbled record" {
    expect_error "*no readable run record*" {cap_post ""}
    expect_error "*figure own_b_ff is missing*" {cap_post tests/cases/cap_short.txt}
    expect_error "*reads 'nan'*" {cap_post tests/cases/cap_garbled.txt}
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

puts "switch resistance against the operating point"
# Run a deck on a cell's own subcircuit at tt and return its output
proc run_tt {name cell body} {
    set dir [file join [pwd] build tests $name]
    file mkdir $dir
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts $channel "$name\n.lib $models tt\n.param vdd = 1.8\n.include [file join [pwd] build spice $cell.spice]\n$body"
    close $channel
    return [exec ngspice -b $path 2>@1]
}
case "S4 bench at 0.9 V agrees with its fingers' operating point" {
    # Hold the bench's sweep at 0.9 V
    set deck [read_file benches/tg_s4_ron.sp]
    set body [join [lrange [split $deck \n] 1 end] \n]
    if {![regsub {dc va 0.5 1.3 0.02} $body {dc va 0.9 0.9 0.1} body]} {
        error "the bench no longer sweeps A as this case expects"
    }
    if {![regexp {ron_ohm\s*=\s*(\S+)} [run_tt s4_bench tg_s4 $body] -> bench]} {
        error "the bench printed no ron_ohm"
    }

    # Sum every finger's conductance at the same point with no test current, taking each
    # finger as 1/gds in series with its model's source and drain sheet resistances
    set probes {}
    set models {}
    foreach line [split [read_file build/spice/tg_s4.spice] \n] {
        if {[regexp {^(XM\d+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $line -> name kit]} {
            set device "m.xdut.[string tolower $name].m$kit"
            lappend probes $device
            dict set models $kit $device
        }
    }
    set op "Vdd vdd 0 1.8\nVclk clk 0 1.8\nVclkb clkb 0 0\nVa a 0 0.9\nVb b 0 0.9\nXdut a b clk clkb vdd 0 tg_s4\n.control\nop\n"
    foreach device $probes {
        append op "print @$device\[gds\] @$device\[nrs\] @$device\[nrd\]\n"
    }
    dict for {kit device} $models {
        append op "showmod $device : rsh\n"
    }
    append op ".endc\n.end\n"
    set output [run_tt s4_op tg_s4 $op]
    set sheets [lmap {match value} [regexp -all -inline {\n\s*rsh\s+(\S+)} $output] {set value}]
    if {[llength $sheets] != [dict size $models]} {
        error "read [llength $sheets] sheet resistances for [dict size $models] models"
    }
    set total 0.0
    set count 0
    foreach device $probes {
        set values {}
        foreach quantity {gds nrs nrd} {
            set key [string map {. \\. \[ \\\[ \] \\\]} "@$device\[$quantity\]"]
            if {![regexp "$key\\s*=\\s*(\\S+)" $output -> value]} {
                error "no $quantity for $device"
            }
            lappend values $value
        }
        lassign $values gds nrs nrd
        set kit [lindex [split $device .] end]
        set rsh [lindex $sheets [lsearch [dict keys $models] [string range $kit 1 end]]]
        set total [expr {$total + 1.0 / (1.0 / $gds + $rsh * ($nrs + $nrd))}]
        incr count
    }
    set hand [expr {1.0 / $total}]
    puts [format "      %.2f ohm from the bench, %.2f ohm from %d fingers' gds" $bench $hand $count]
    expect_near $bench $hand [expr {0.02 * $hand}]
}

case "bootstrap rails sit inside the supplies at tt" {
    set op "Vdd vdd 0 1.8\nVphi phi 0 0\nVphib phib 0 1.8\nVin in 0 0.9\nVout out 0 0.9\n"
    append op "Xdut in out phi phib vdd 0 boot_s1\n.control\nop\nprint v(xdut.vh) v(xdut.vl) i(vdd)\n.endc\n.end\n"
    set output [run_tt boot_rails boot_s1 $op]
    foreach {name pattern} {vh {v\(xdut.vh\)} vl {v\(xdut.vl\)} supply {i\(vdd\)}} {
        if {![regexp "$pattern\\s*=\\s*(\\S+)" $output -> value]} {
            error "no $name in the operating point"
        }
        set $name $value
    }
    puts [format "      VH %.3f V, VL %.3f V, %.1f uA from VDD" $vh $vl [expr {-1e6 * $supply}]]
    expect_near $vh 1.6 0.1
    expect_near $vl 0.15 0.1
    expect_near [expr {-1e6 * $supply}] 30 15
}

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

finish
