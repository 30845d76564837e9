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
case "cascode gates shared or split, inner nodes as ports or not" {
    set two [dict merge $mirror {outputs 2}]
    expect_equal [dict get [rechold::cascode_mirror::plan m $two] ports] {IN OUT1 OUT2 CASC S B}
    expect_equal [dict get [rechold::cascode_mirror::plan m [dict merge $two {inner_ports 1}]] ports] \
        {IN OUT1 OUT2 X0 X1 X2 CASC S B}
    expect_equal [dict get [rechold::cascode_mirror::plan m [dict merge $two {cascode_gates split}]] ports] \
        {IN OUT1 OUT2 CASC0 CASC1 CASC2 S B}
    expect_equal [dict get [rechold::cascode_mirror::plan m [dict merge $two {cascode_gates split inner_ports 1}]] ports] \
        {IN OUT1 OUT2 X0 X1 X2 CASC0 CASC1 CASC2 S B}
}
case "cascode gates other than shared or split" {
    expect_error "cascode_gates: 'splits' is not one of shared, split" {
        rechold::cascode_mirror::plan m [dict merge $mirror {cascode_gates splits}]
    }
    expect_error "cascode_gates: 'sh@red' is not one of shared, split" {
        rechold::cascode_mirror::plan m [dict merge $mirror {cascode_gates sh@red}]
    }
}
case "inner ports other than 0 or 1" {
    expect_error "inner_ports: '2' is not one of 0, 1" {
        rechold::cascode_mirror::plan m [dict merge $mirror {inner_ports 2}]
    }
    expect_error "inner_ports: '-1' is not one of 0, 1" {
        rechold::cascode_mirror::plan m [dict merge $mirror {inner_ports -1}]
    }
    expect_error "inner_ports: 'yes' is not one of 0, 1" {
        rechold::cascode_mirror::plan m [dict merge $mirror {inner_ports yes}]
    }
}
case "own mirror gates for the outputs" {
    set own [dict merge $mirror {ratio 1 outputs 2 cascode_gates split inner_ports 1 mirror_gates split}]
    set plan [rechold::cascode_mirror::plan m $own]
    expect_equal [dict get $plan ports] {IN G OUT1 OUT2 X0 X1 X2 CASC0 CASC1 CASC2 S B}

    # Check that only the input branch's mirror device keeps IN on its gate
    set gates {}
    foreach line [split [rechold::subckt_text $plan] \n] {
        if {[regexp {^XM\d+ (X\d) (\S+) S B } $line -> drain gate]} {
            dict lappend gates $drain $gate
        }
    }
    expect_equal [dict get $gates X0] {IN}
    expect_equal [dict get $gates X1] {G}
    expect_equal [dict get $gates X2] {G}
    expect_equal [dict get [rechold::cascode_mirror::plan m $mirror] ports] {IN OUT1 CASC S B}
}
case "mirror gates other than shared or split" {
    expect_error "mirror_gates: 'splits' is not one of shared, split" {
        rechold::cascode_mirror::plan m [dict merge $mirror {mirror_gates splits}]
    }
    expect_error "mirror_gates: '1' is not one of shared, split" {
        rechold::cascode_mirror::plan m [dict merge $mirror {mirror_gates 1}]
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
case "split cascode mirror subcircuit" {
    set split [dict merge $mirror {ratio 1 outputs 2 cascode_gates split inner_ports 1}]
    expect_equal [rechold::subckt_text [rechold::cascode_mirror::plan mirror_split $split]] \
        [read_file tests/cases/mirror_split.spice]
    expect_equal [dict get [rechold::cascode_mirror::plan m $split] locals] {}
}
case "shared inner stripes put the folding node between the cascode gates" {
    set shared [dict merge $mirror {ratio 1 unit_fingers 2 cascode_gates split inner_ports 1 inner_stripes shared}]
    expect_equal [rechold::subckt_text [rechold::cascode_mirror::plan mirror_shared $shared]] \
        [read_file tests/cases/mirror_shared.spice]
}
case "shared inner stripes need an even unit" {
    expect_error "inner_stripes: shared needs an even unit_fingers*" {
        rechold::cascode_mirror::plan m [dict merge $mirror {unit_fingers 3 inner_stripes shared}]
    }
    expect_error "inner_stripes: 'middle' is not one of outer, shared" {
        rechold::cascode_mirror::plan m [dict merge $mirror {inner_stripes middle}]
    }
}
case "inner track width just under a plain track, and without inner ports" {
    set wide [dict merge $mirror {inner_ports 1 inner_width 0.35}]
    expect_error "inner_width: 0.35 um is under the 0.36 um of a plain track" {
        rechold::cascode_mirror::plan m $wide
    }
    expect_equal [dict get [rechold::cascode_mirror::plan m [dict merge $wide {inner_width 0.36}]] rails X1] 0.36
    expect_error "inner_width: the inner nodes have tracks of their own only with inner_ports 1" {
        rechold::cascode_mirror::plan m [dict merge $mirror {inner_width 2.5}]
    }
}
case "finger junctions by hand" {
    # One finger owns both end stripes, 10 x 0.29 um each with 2 (10 + 0.29) um of edge
    expect_equal [rechold::finger_junctions 10 1 0] "ad=2.9 as=2.9 pd=20.58 ps=20.58"

    # Of four fingers, the second has drain stripe 1 and source stripe 2, both between gates
    expect_equal [rechold::finger_junctions 10 4 1] "ad=1.45 as=1.45 pd=10.29 ps=10.29"
    expect_equal [rechold::finger_junctions 10 4 3] "ad=1.45 as=2.9 pd=10.29 ps=20.58"
    expect_equal [rechold::finger_junctions 10 4 3 odd] "ad=2.9 as=1.45 pd=20.58 ps=10.29"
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

puts "junctions against the built layout"

# Take the layout readers, which the package loads only inside Magic
source lib/draw.tcl

# Return the diffusion stripes of a device cell as {area perimeter} in um, left to right
proc layout_stripes {path} {
    set rects [rechold::read_mag $path]
    set tiles {}
    foreach layer {ndiff ndiffc pdiff pdiffc} {
        if {[dict exists $rects $layer]} {
            lappend tiles {*}[dict get $rects $layer]
        }
    }
    if {![llength $tiles]} {
        error "no diffusion in $path"
    }

    # Join touching tiles into stripes, since a gate splits the diffusion between them
    set stripes {}
    while {[llength $tiles]} {
        set group [list [lindex $tiles 0]]
        set tiles [lrange $tiles 1 end]
        set grown 1
        while {$grown} {
            set grown 0
            set rest {}
            foreach tile $tiles {
                set hit 0
                foreach member $group {
                    if {[rechold::touches $tile $member]} {
                        set hit 1
                        break
                    }
                }
                if {$hit} {
                    lappend group $tile
                    set grown 1
                } else {
                    lappend rest $tile
                }
            }
            set tiles $rest
        }
        set area 0
        foreach tile $group {
            lassign $tile x1 y1 x2 y2
            incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
        }
        lassign [rechold::bounds $group] x1 y1 x2 y2
        if {$area != ($x2 - $x1) * ($y2 - $y1)} {
            error "a stripe of $path is not a rectangle"
        }

        # Read the cell's 5 nm units as um
        lappend stripes [list $x1 [expr {$area * 0.005 * 0.005}] [expr {2.0 * ($x2 - $x1 + $y2 - $y1) * 0.005}]]
    }
    return [lmap stripe [lsort -integer -index 0 $stripes] {lrange $stripe 1 2}]
}

# Find a built device cell by its generator parameters
proc device_mag {cell device w l nf} {
    foreach path [glob -nocomplain [file join build mag $cell sky130_fd_pr__${device}_*.mag]] {
        set text [read_file $path]
        if {[regexp {string parameters w (\S+) l (\S+) m \S+ nf (\S+)} $text -> pw pl pnf]
                && $pw == $w && $pl == $l && $pnf == $nf} {
            return $path
        }
    }
    error "no $device $w/$l cell of $nf fingers in build/mag/$cell"
}

# Return the ad, as, pd and ps of a subcircuit line
proc line_junctions {line} {
    set values {}
    foreach key {ad as pd ps} {
        if {![regexp "\\m$key=(\\S+)" $line -> value]} {
            error "no $key in '$line'"
        }
        dict set values $key $value
    }
    return $values
}

case "fold_ota cascode finger against its drawn stripes" {
    source cells/fold_ota.tcl
    set stripes [layout_stripes [device_mag fold_ota [dict get $params cascode_device] \
        [dict get $params cascode_w] [dict get $params cascode_l] [dict get $params unit_fingers]]]
    puts "      stripes of a cascode unit, area and perimeter: $stripes"
    expect_equal [llength $stripes] 3

    # Put the folding node on the middle stripe, which both fingers share, and the output on the ends
    set line [lsearch -inline -regexp [split [read_file build/spice/fold_ota.spice] \n] {^XM\d+ OUT1 CASC1 X1 }]
    set junctions [line_junctions $line]
    puts "      subcircuit: $junctions"
    expect_near [dict get $junctions ad] [lindex $stripes 0 0] 1e-6
    expect_near [dict get $junctions pd] [lindex $stripes 0 1] 1e-6
    expect_near [dict get $junctions as] [expr {[lindex $stripes 1 0] / 2.0}] 1e-6
    expect_near [dict get $junctions ps] [expr {[lindex $stripes 1 1] / 2.0}] 1e-6
}
case "pair_ota finger against its drawn stripes" {
    set stripes [layout_stripes [device_mag pair_ota nfet_01v8_lvt 4 0.15 1]]
    expect_equal [llength $stripes] 2
    set line [lsearch -inline -regexp [split [read_file build/spice/pair_ota.spice] \n] {^XM\d+ DA GA S }]
    set junctions [line_junctions $line]
    puts "      stripes $stripes, subcircuit $junctions"
    expect_near [dict get $junctions ad] [lindex $stripes 1 0] 1e-6
    expect_near [dict get $junctions as] [lindex $stripes 0 0] 1e-6
    expect_near [dict get $junctions pd] [lindex $stripes 1 1] 1e-6
    expect_near [dict get $junctions ps] [lindex $stripes 0 1] 1e-6
}
case "stripes of a missing or empty cell stop the check" {
    expect_error "*no such file*" {layout_stripes build/tests/none.mag}
    file mkdir build/tests
    set channel [open build/tests/empty.mag w]
    puts $channel "magic\n<< metal1 >>\nrect 0 0 10 10\n<< end >>"
    close $channel
    expect_error "no diffusion in *" {layout_stripes build/tests/empty.mag}
    expect_error "no pfet_01v8 7/0.3 cell*" {device_mag fold_ota pfet_01v8 7 0.3 2}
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
    expect_error "shield: 'met3' is not one of met1, met2, none" {rechold::cap_array::plan c [dict merge $caps {shield met3}]}
    expect_error "ring: -1 is below 0" {rechold::cap_array::plan c [dict merge $caps {ring -1}]}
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
case "an array without a dummy ring skips the ring and centroid checks" {
    set bare {w 5 l 5 rows 1 columns 3 ring 0 shield none groups {A 2 B 1} map {AAB}}
    set plan [rechold::cap_array::plan c $bare]
    expect_equal [dict get $plan ports] {TOPA BOTA TOPB BOTB}
    expect_equal [rechold::device_count $plan dummy] 0
    expect_equal [dict get [rechold::cap_array::plan c [dict merge $bare {groups {A 3} map {AAA}}]] ports] {TOPA BOTA}
    expect_equal [lindex [dict get [rechold::cap_array::plan c [dict merge $bare {shield met1 map {AAD} groups {A 2}}]] ports] end] SHIELD
}
case "an array without a dummy ring refuses what it can't tie" {
    set bare {w 5 l 5 rows 1 columns 3 ring 0 shield none groups {A 2 B 1} map {AAB}}
    expect_error "shield: none leaves a dummy ring untied, so it needs ring 0" {
        rechold::cap_array::plan c [dict merge $caps {shield none}]
    }
    expect_error "map: dummy at row 0, column 2 has no shield to tie to" {
        rechold::cap_array::plan c [dict merge $bare {groups {A 2} map {AAD}}]
    }
    expect_error "groups: one group or more is needed*" {rechold::cap_array::plan c [dict merge $bare {groups {}}]}
    expect_error "group A: 1 units in the map, 2 asked" {rechold::cap_array::plan c [dict merge $bare {map {ABB}}]}
    expect_error "rows: 0 is below 1" {rechold::cap_array::plan c [dict merge $bare {rows 0 map {}}]}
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
    rechold::bootstrap_switch::plan b [dict merge $boot {cb_units 2 rail_units 1 cap_unit 2}]
    expect_error "cb_units: Cb's units stand two to a column, so 3 is not*" {
        rechold::bootstrap_switch::plan b [dict merge $boot {cb_units 3}]
    }
    expect_error "cb_units: 1 is below 2" {rechold::bootstrap_switch::plan b [dict merge $boot {cb_units 1}]}
    expect_error "rail_units: 0 is below 1" {rechold::bootstrap_switch::plan b [dict merge $boot {rail_units 0}]}
    expect_error "cap_unit: 1.995 is below 2" {rechold::bootstrap_switch::plan b [dict merge $boot {cap_unit 1.995}]}
    expect_error "cap_unit: 30.005 is above 30" {rechold::bootstrap_switch::plan b [dict merge $boot {cap_unit 30.005}]}
}
case "bootstrap capacitors stand in two rows, Cb first" {
    expect_equal [rechold::bootstrap_switch::cap_map 4 2] {AAAA CCBB}
    expect_equal [rechold::bootstrap_switch::cap_map 2 1] {AA CB}
    expect_equal [rechold::bootstrap_switch::cap_map 6 1] {AAAA CBAA}
}
case "bootstrap subcircuit puts Cb between CT and CB and S1 in its own well" {
    set text [rechold::subckt_text [rechold::bootstrap_switch::plan boot_case $boot]]
    expect_equal [lindex [split $text \n] 2] ".subckt boot_case IN OUT PHI VDD VSS"
    expect_equal [llength [regexp -all -inline {\nXC\d+ CT CB } $text]] 4
    expect_equal [llength [regexp -all -inline {OUT G IN W sky130_fd_pr__nfet_01v8 w=10 l=0.15} $text]] 4
    expect_equal [llength [regexp -all -inline {\nXC\d+ VH VSS } $text]] 2
    expect_equal [llength [regexp -all -inline {\nXC\d+ VL VSS } $text]] 2
    expect_equal [llength [regexp -all -inline {\nXCD} $text]] 0
}

puts "assembly"
set small_parts {
    pair {primitive diff_pair params {device nfet_01v8 w 1 l 0.5 fingers 2} nets {DA X DB Y GA INP GB INN S T B VSS}}
    load {bulk VDD guard nwell rows {{pfet_01v8 0.5 {{2 X VDD X 1} {2 X VDD Y 1 2}}}}}
    tail {bulk VSS guard ptap rails {VSS 2.5} rows {{nfet_01v8 0.5 {{4 NB VSS T 3}}}}}
    switch {params {n_w 1 n_fingers 1} per_row 2 switches {{X Z PHI} {Y Z PHI} {T Z PHI}}}
}
set small [dict create parts $small_parts tiers {{tail} {pair switch} {load}} ports {INP INN X Y VDD VSS}]
case "assembly parts stand once in three tiers" {
    rechold::assembly::plan a $small
    expect_error "tiers: no part sink" {rechold::assembly::plan a [dict merge $small {tiers {{tail sink} {pair switch} {load}}}]}
    expect_error "tiers: part tail stands twice" {rechold::assembly::plan a [dict merge $small {tiers {{tail} {pair switch tail} {load}}}]}
    expect_error "tiers: part load stands in no tier" {rechold::assembly::plan a [dict merge $small {tiers {{tail} {pair switch}}}]}
    expect_error "tiers: an assembly has three tiers*" {
        rechold::assembly::plan a [dict merge $small {tiers {{tail} {pair} {switch} {load}}}]
    }
    expect_error "colour: unknown parameter of assembly" {rechold::assembly::plan a [dict merge $small {colour red}]}
}
case "assembly straps only a net that joins two parts" {
    rechold::assembly::plan a [dict merge $small {strapped {X Y}}]
    expect_error "strapped: net NB joins fewer than two parts" {rechold::assembly::plan a [dict merge $small {strapped {X NB}}]}
    expect_error "strapped: net Q joins fewer than two parts" {rechold::assembly::plan a [dict merge $small {strapped {Q}}]}
}
case "assembly part nets and rows are checked" {
    set parts $small_parts
    dict set parts pair nets {DA X DB Y GA INP GB INN S T}
    expect_error "part pair: net B has no name in the assembly" {rechold::assembly::plan a [dict merge $small [list parts $parts]]}
    set parts $small_parts
    dict set parts load rows {{pfet_01v8 0.5 {{2 X VDD X 1} {2.5 X VDD Y 1}}}}
    expect_error "part load: a row holds one finger width, not 2 and 2.5 um" {rechold::assembly::plan a [dict merge $small [list parts $parts]]}
    dict set parts load rows {{pfet_01v8 0.5 {{20.005 X VDD X 1}}}}
    expect_error "part load w: fingers over 20 um*" {rechold::assembly::plan a [dict merge $small [list parts $parts]]}
    dict set parts load rows {{pfet_01v8_lvt 0.345 {{2 X VDD X 1}}}}
    expect_error "part load l: 0.345 um has no model for pfet_01v8_lvt*" {rechold::assembly::plan a [dict merge $small [list parts $parts]]}
}
case "assembly subcircuit takes every part, each well on its net" {
    set text [rechold::subckt_text [rechold::assembly::plan a $small]]
    puts "      [llength [regexp -all -inline {\nXM} $text]] active fingers"
    expect_equal [lindex [split $text \n] 2] ".subckt a INP INN X Y VDD VSS"
    expect_equal [llength [regexp -all -inline {\nXM\d+ X INP T VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5} $text]] 2
    expect_equal [llength [regexp -all -inline {\nXM\d+ Y X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5} $text]] 2
    expect_equal [llength [regexp -all -inline {\nXM\d+ T NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5} $text]] 3
    expect_equal [llength [regexp -all -inline {\nXM\d+ Z PHI (?:X|Y|T) VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15} $text]] 3
    expect_equal [regexp {@} $text] 0
}
case "a bulk on a rail keeps a name of its own in the part" {
    set plan [rechold::assembly::plan a $small]
    set tail [lindex [dict get $plan halves] 0]
    expect_equal [dict get $tail bulk] VSS@well
    expect_equal [dict get $tail guard net] VSS@well
    expect_equal [rechold::assembly::base VSS@well] VSS
    expect_equal [rechold::assembly::user_count $plan VSS] 3
    expect_equal [rechold::assembly::user_count $plan Z] 1
}

puts "stress post step"
source [file join $root benches boot_stress.tcl]
case "terminal pairs of every device and the capacitor" {
    expect_equal [lsort [stress::read_pairs tests/cases/stress_pairs.spice]] \
        {{A B} {A G} {A VSS} {B G} {B VSS} {G VSS}}
    expect_error "no readable subcircuit*" {stress::read_pairs tests/cases/none.spice}
    expect_error "no MIM capacitor in *" {stress::read_pairs tests/cases/stress_no_mim.spice}
    expect_error "capacitor line 'XC2 A *' does not name two nets*" {stress::read_pairs tests/cases/stress_cap_one_net.spice}
    expect_error "no MOS device in *" {stress::read_pairs tests/cases/stress_past.txt}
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

# Return a record of pairs A-G and B-G with G at 1.8 V and A and B at given heights before two edges
proc steady_record {a1 b1 a2 b2} {
    set rows [list {0 0 0 1.8 0} [list 2.5e-9 $a1 $b1 1.8 0] {3e-9 0 0 1.8 1.8} \
        [list 5.5e-9 $a2 $b2 1.8 1.8] {6e-9 0 0 1.8 0}]
    return [dict create nets {A B G PHI} rows $rows]
}
case "steady margin takes the least pair and edge in either order" {
    set pairs {{A G} {B G}}
    foreach {a1 b1 a2 b2 pair margin time} {
        0.2 0.1 0.15 0.3 {B G} 100 3e-9
        0.15 0.3 0.2 0.1 {B G} 100 6e-9
        0.1 0.2 0.3 0.15 {A G} 100 3e-9
        0.3 0.15 0.1 0.2 {A G} 100 6e-9
    } {
        set record [steady_record $a1 $b1 $a2 $b2]
        set edges [stress::edges $record PHI 1.8]
        lassign [stress::steady $record [lreverse $pairs] $edges 1.8 0] got_pair got_margin got_time
        expect_equal $got_pair $pair
        expect_near $got_margin $margin 1e-6
        expect_near $got_time $time 1e-15
        lassign [stress::steady $record $pairs $edges 1.8 0] got_pair
        expect_equal $got_pair $pair
    }
}
case "steady margin skips an edge with no steady state before it" {
    set record [steady_record 0.2 0.2 0.1 0.1]
    set edges [stress::edges $record PHI 1.8]
    expect_near [lindex [stress::steady $record {{A G}} $edges 1.8 0] 1] 100 1e-6
    expect_error "no steady state before any edge*" {stress::steady $record {{A G}} $edges 1.8 7e-9}
    expect_error "no steady state before any edge*" {
        stress::steady $record {{A G}} [list {3e-9 PHI rising} {4e-9 PHI falling}] 1.8 3.5e-9
    }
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
    if {[catch {exec tclsh benches/boot_stress.tcl tests/cases/stress_pairs.spice 0 2>@1} output]} {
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
case "stress post step keeps a steady margin just under 50 mV" {
    set output [stress_post tests/cases/stress_steady_past.txt]
    if {![regexp {steady_margin_mv = (\S+)} $output -> value]} {
        error "no steady_margin_mv in '$output'"
    }
    expect_near $value 49.9 1e-6
}
case "stress post step fails on a wrong call" {
    set ::env(SIGNOFF_DIR) [file join [pwd] build tests stress_post]
    expect_error "*usage: *" {exec tclsh benches/boot_stress.tcl tests/cases/stress_pairs.spice 2>@1}
    expect_error "*start time 'soon' is not a number*" {exec tclsh benches/boot_stress.tcl tests/cases/stress_pairs.spice soon 2>@1}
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
# Run a deck on a subcircuit file at tt and return its output
proc run_with {name include body} {
    set dir [file join [pwd] build tests $name]
    file mkdir $dir
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts $channel "$name\n.lib $models tt\n.param vdd = 1.8\n.include $include\n$body"
    close $channel
    return [exec ngspice -b $path 2>@1]
}

# Run a deck on a cell's own subcircuit at tt and return its output
proc run_tt {name cell body} {
    return [run_with $name [file join [pwd] build spice $cell.spice] $body]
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
    set op "Vdd vdd 0 1.8\nVphi phi 0 0\nVin in 0 0.9\nVout out 0 0.9\n"
    append op "Xdut in out phi vdd 0 boot_s1\n.control\nop\nprint v(xdut.vh) v(xdut.vl) i(vdd)\n.endc\n.end\n"
    set output [run_tt boot_rails boot_s1 $op]
    foreach {name pattern} {vh {v\(xdut.vh\)} vl {v\(xdut.vl\)} supply {i\(vdd\)}} {
        if {![regexp "$pattern\\s*=\\s*(\\S+)" $output -> value]} {
            error "no $name in the operating point"
        }
        set $name $value
    }
    puts [format "      VH %.3f V, VL %.3f V, %.1f uA from VDD" $vh $vl [expr {-1e6 * $supply}]]
    expect_near $vh 1.6 0.1
    expect_near $vl 0.2 0.1
    expect_near [expr {-1e6 * $supply}] 65 15
}

case "turn-off bench reads a known 0.3 ns switch" {
    set body [join [lrange [split [read_file benches/boot_turn_off.sp] \n] 1 end] \n]
    set log [run_with turn_off_known [file join [pwd] tests cases turn_off_known.spice] $body]
    if {![regexp {turn_off_ns\s*=\s*(\S+)} $log -> delay]} {
        error "the bench printed no turn_off_ns"
    }
    set ons [regexp -all -inline {on (\S+) S} $log]
    puts "      [format %.4f $delay] ns, on values [join [lmap {- g} $ons {set g}] {, }] S"
    expect_equal [llength $ons] 6
    foreach {- g} $ons {
        expect_near $g 0.01 1e-4
    }
    # Take the logistic's own 2.3 ps from its midpoint to a hundredth as part of the allowance
    expect_near $delay 0.3 0.01
}

source [file join [file dirname [file normalize [info script]]] sizing.tcl]

puts "loop figures"
source [file join $root benches loop_figures.tcl]

# Return |T| and its phase in degrees for a loop of gain, poles and an optional biquad {centre q_zero q_pole}
proc loop_gain {loop frequency} {
    set magnitude [dict get $loop gain]
    set phase 0.0
    foreach pole [dict get $loop poles] {
        set magnitude [expr {$magnitude / hypot(1.0, $frequency / $pole)}]
        set phase [expr {$phase - atan($frequency / $pole)}]
    }
    if {[dict exists $loop biquad]} {
        lassign [dict get $loop biquad] centre q_zero q_pole
        set u [expr {$frequency / $centre}]
        set magnitude [expr {$magnitude * hypot(1 - $u * $u, $u / $q_zero) / hypot(1 - $u * $u, $u / $q_pole)}]
        set phase [expr {$phase + atan2($u / $q_zero, 1 - $u * $u) - atan2($u / $q_pole, 1 - $u * $u)}]
    }
    return [list $magnitude [expr {$phase * 180 / acos(-1)}]]
}

# Return a two-pole loop that crosses 1 at a frequency with a given margin
proc designed_loop {crossover margin} {
    set first 1e4
    set lag [expr {180.0 - $margin - atan($crossover / $first) * 180 / acos(-1)}]
    set second [expr {$crossover / tan($lag * acos(-1) / 180)}]
    return [dict create gain [expr {hypot(1, $crossover / $first) * hypot(1, $crossover / $second)}] \
        poles [list $first $second]]
}

# Write a loop record in the bench's layout, from 1 kHz to 10 GHz at 100 points a decade
# The probe sits between a driver of gain A and 1 kohm and a load of 4 kohm, so T is A / 1.25 and,
# with N = A + 1.25, vv is (A + 0.25) / N, iv is -0.25 mS / N, vi is 1 kohm / N and ii is 0.25 / N.
proc write_loop {path loop} {
    set channel [open $path w]
    puts $channel [join [lmap name {frequency vv vv iv iv vi vi ii ii} {format " %-15s" $name}] ""]
    for {set k 0} {$k <= 700} {incr k} {
        set frequency [expr {1e3 * pow(10, $k / 100.0)}]
        lassign [loop_gain $loop $frequency] magnitude phase
        set a_re [expr {1.25 * $magnitude * cos($phase * acos(-1) / 180)}]
        set a_im [expr {1.25 * $magnitude * sin($phase * acos(-1) / 180)}]
        set n_re [expr {$a_re + 1.25}]
        set scale [expr {$n_re * $n_re + $a_im * $a_im}]
        set r_re [expr {$n_re / $scale}]
        set r_im [expr {-$a_im / $scale}]
        set values [list $frequency \
            [expr {($a_re + 0.25) * $r_re - $a_im * $r_im}] [expr {($a_re + 0.25) * $r_im + $a_im * $r_re}] \
            [expr {-0.25e-3 * $r_re}] [expr {-0.25e-3 * $r_im}] \
            [expr {1e3 * $r_re}] [expr {1e3 * $r_im}] \
            [expr {0.25 * $r_re}] [expr {0.25 * $r_im}]]
        puts $channel [join [lmap value $values {format "% .8e " $value}] ""]
    }
    close $channel
}

# Run the loop post step as signoff does, on records written from loops, copied or given as text
proc loop_post {cases} {
    set dir [file join [pwd] build tests loop_post]
    file delete -force $dir
    file mkdir $dir
    dict for {name source} $cases {
        set path [file join $dir $name.txt]
        if {[dict exists $source copy]} {
            file copy [dict get $source copy] $path
        } elseif {[dict exists $source text]} {
            set channel [open $path w]
            puts -nonewline $channel [dict get $source text]
            close $channel
        } else {
            write_loop $path $source
        }
    }
    set ::env(SIGNOFF_DIR) $dir
    if {[catch {exec tclsh benches/loop_figures.tcl 2>@1} output]} {
        error $output
    }
    return $output
}

proc loop_figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in '$output'"
    }
    return $value
}

set loops [dict create dm_mid [designed_loop 100e6 60] dm_high [designed_loop 120e6 62] \
    dm_low [designed_loop 110e6 64] dm_gate [designed_loop 100e6 60] cm_mid [designed_loop 50e6 70] \
    cm_high [designed_loop 50e6 72] cm_low [designed_loop 50e6 74] cm_sample [designed_loop 150e6 76]]

case "loop post step prints four figures and a log line a case" {
    set output [loop_post $loops]
    expect_equal [llength [regexp -all -line -inline {^\S+ = \S+$} $output]] 4
    expect_equal [llength [regexp -all -line -inline {^loop: [dc]m_(?:mid|high|low|gate|sample) crossover} $output]] 8
    expect_near [loop_figure $output phase_margin_deg] 60 0.02
    expect_near [loop_figure $output cm_phase_margin_deg] 70 0.02
    expect_near [loop_figure $output loop_ugf_mhz] 100 0.1
    expect_near [loop_figure $output loop_gate_pm_deg] 60 0.02
    if {![regexp -line {^loop: common mode least 70.0 deg in the hold phase and 76.0 deg in the sample phase$} $output]} {
        error "no log line for both phases in '$output'"
    }
}
case "differential margin just past 55 degrees" {
    foreach margin {55.1 54.9} {
        set figure [loop_figure [loop_post [dict replace $loops dm_mid [designed_loop 100e6 $margin]]] phase_margin_deg]
        puts "      a $margin deg loop reads $figure"
        expect_near $figure $margin 0.02
    }
}
case "common-mode margin just past 45 degrees" {
    foreach margin {45.1 44.9} {
        set figure [loop_figure [loop_post [dict replace $loops cm_high [designed_loop 50e6 $margin]]] cm_phase_margin_deg]
        puts "      a $margin deg loop reads $figure"
        expect_near $figure $margin 0.02
    }
}
case "gate-probe margin just past 55 degrees" {
    foreach margin {55.1 54.9} {
        set output [loop_post [dict replace $loops dm_gate [designed_loop 100e6 $margin]]]
        puts "      a $margin deg loop at the gates reads [loop_figure $output loop_gate_pm_deg]"
        expect_near [loop_figure $output loop_gate_pm_deg] $margin 0.02
        expect_near [loop_figure $output phase_margin_deg] 60 0.02
    }
}
case "sample-phase common-mode margin just past 45 degrees" {
    foreach margin {45.1 44.9} {
        set figure [loop_figure [loop_post [dict replace $loops cm_sample [designed_loop 150e6 $margin]]] cm_phase_margin_deg]
        puts "      a $margin deg sample-phase loop reads $figure"
        expect_near $figure $margin 0.02
    }
}
case "least common-mode margin from either phase, in both orders" {
    set hold_worse [dict replace $loops cm_mid [designed_loop 50e6 70] cm_high [designed_loop 50e6 66] \
        cm_low [designed_loop 50e6 74] cm_sample [designed_loop 150e6 68]]
    set sample_worse [dict replace $loops cm_mid [designed_loop 50e6 70] cm_high [designed_loop 50e6 68] \
        cm_low [designed_loop 50e6 74] cm_sample [designed_loop 150e6 66]]
    foreach cases [list $hold_worse $sample_worse] hold {66.0 68.0} sample {68.0 66.0} {
        set output [loop_post $cases]
        puts "      hold $hold deg, sample $sample deg, figure [loop_figure $output cm_phase_margin_deg]"
        expect_near [loop_figure $output cm_phase_margin_deg] 66 0.02
        if {![regexp -line "^loop: common mode least $hold deg in the hold phase and $sample deg in the sample phase\$" $output]} {
            error "no log line for hold $hold and sample $sample in '$output'"
        }
    }
}
case "gate probe against the output probe, in both orders" {
    foreach output_margin {60 59.5} gate_margin {59.5 60} difference {-0.50 0.50} {
        set output [loop_post [dict replace $loops dm_mid [designed_loop 100e6 $output_margin] \
            dm_gate [designed_loop 100e6 $gate_margin]]]
        set line [lindex [regexp -inline -line {^loop: dm_gate margin .*$} $output] 0]
        puts "      $line"
        if {![string match "* a difference of $difference deg" $line]} {
            error "no difference of $difference deg in '$line'"
        }
        expect_near [loop_figure $output loop_gate_pm_deg] $gate_margin 0.02
        expect_near [loop_figure $output phase_margin_deg] $output_margin 0.02
    }
}
case "least margin and crossover whichever case holds them" {
    set first [dict replace $loops dm_mid [designed_loop 100e6 60] dm_high [designed_loop 120e6 58] \
        dm_low [designed_loop 80e6 62] cm_mid [designed_loop 50e6 70] cm_high [designed_loop 50e6 68] \
        cm_low [designed_loop 50e6 66]]
    set second [dict replace $loops dm_mid [designed_loop 100e6 60] dm_high [designed_loop 80e6 62] \
        dm_low [designed_loop 120e6 58] cm_mid [designed_loop 50e6 66] cm_high [designed_loop 50e6 68] \
        cm_low [designed_loop 50e6 70]]
    foreach cases [list $first $second] {
        set output [loop_post $cases]
        expect_near [loop_figure $output phase_margin_deg] 58 0.02
        expect_near [loop_figure $output cm_phase_margin_deg] 66 0.02
        expect_near [loop_figure $output loop_ugf_mhz] 80 0.08
    }
}

# Find every crossing of |T| through 1 by bisection, with the margin there
proc loop_crossings {loop} {
    set crossings {}
    set previous ""
    for {set k 0} {$k <= 7000} {incr k} {
        set frequency [expr {1e3 * pow(10, $k / 1000.0)}]
        set above [expr {[lindex [loop_gain $loop $frequency] 0] >= 1.0}]
        if {$previous ne "" && $above != [lindex $previous 1]} {
            set low [lindex $previous 0]
            set high $frequency
            for {set step 0} {$step < 60} {incr step} {
                set middle [expr {sqrt($low * $high)}]
                if {([lindex [loop_gain $loop $middle] 0] >= 1.0) == [lindex $previous 1]} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            lappend crossings [list $low [expr {180.0 + [lindex [loop_gain $loop $low] 1]}]]
        }
        set previous [list $frequency $above]
    }
    return $crossings
}
case "the worst of three crossings, first or last" {
    set dir [file join [pwd] build tests loop_crossings]
    file mkdir $dir
    # A dip at 100 MHz takes |T| under 1 with a lag, and a peak at 400 MHz lifts it over 1 again
    set dip {gain 1e4 poles {1e5 1.5e9} biquad {100e6 5.0 0.25}}
    set peak {gain 1000 poles {1e5 300e6} biquad {400e6 0.5 10.0}}
    foreach loop [list $dip $peak] worst {0 2} {
        set crossings [loop_crossings $loop]
        expect_equal [llength $crossings] 3
        set margins [lmap crossing $crossings {lindex $crossing 1}]
        expect_equal [lsearch [lsort -real $margins] [lindex $margins $worst]] 0
        write_loop [file join $dir case.txt] $loop
        set assessment [loop::assess [loop::tian [loop::read_record [file join $dir case.txt] {vv iv vi ii}]]]
        puts [format "      margins %s deg, post step %.2f deg" [join [lmap m $margins {format %.2f $m}] ", "] \
            [dict get $assessment margin]]
        expect_equal [dict get $assessment crossings] 3
        expect_near [dict get $assessment margin] [lindex $margins $worst] 0.1
        expect_near [dict get $assessment crossover] [lindex $crossings 0 0] [expr {1e-3 * [lindex $crossings 0 0]}]
    }
}
case "a loop that never reaches 1 or never falls below it counts 0 degrees" {
    set output [loop_post [dict replace $loops dm_mid {gain 0.5 poles {1e6}} cm_low {gain 1e6 poles {1e9}}]]
    if {![regexp -line {^loop: dm_mid never reaches .*0 deg$} $output]} {
        error "no log line for the dead dm_mid in '$output'"
    }
    if {![regexp -line {^loop: cm_low stays above .*0 deg$} $output]} {
        error "no log line for cm_low in '$output'"
    }
    expect_equal [loop_figure $output phase_margin_deg] 0
    expect_equal [loop_figure $output cm_phase_margin_deg] 0
    expect_equal [loop_figure $output loop_ugf_mhz] 0
}
case "a loop of the wrong sign counts 0 degrees" {
    set output [loop_post [dict replace $loops dm_low {gain -1000 poles {1e4 1e9}}]]
    if {![regexp -line {^loop: dm_low has a loop gain of 1 or more with the wrong sign .*0 deg$} $output]} {
        error "no log line for the regenerative dm_low in '$output'"
    }
    expect_equal [loop_figure $output phase_margin_deg] 0
    expect_near [loop_figure $output cm_phase_margin_deg] 70 0.02
}
case "loop records that are missing, empty or garbled stop the post step" {
    expect_error "*no readable record*cm_low.txt*" {loop_post [dict remove $loops cm_low]}
    expect_error "*cm_low.txt is empty*" {loop_post [dict replace $loops cm_low {text ""}]}
    expect_error "*dm_high.txt line 4 has 8 values, not 9*" {
        loop_post [dict replace $loops dm_high {copy tests/cases/loop_garbled.txt}]
    }
    expect_error "*dm_low.txt has header '1.00000000e+03 *', not 'frequency vv vv iv iv vi vi ii ii'*" {
        loop_post [dict replace $loops dm_low {copy tests/cases/loop_plain.txt}]
    }
    expect_error "*dm_mid.txt line 2: 'nan' is not a number*" {
        loop_post [dict replace $loops dm_mid {text " frequency vv vv iv iv vi vi ii ii\n 1e3 nan 0 0 0 0 0 0 0\n"}]
    }
}
case "gate and sample-phase records that are missing or garbled stop the post step" {
    foreach name {dm_gate cm_sample} {
        puts "      $name missing, short a value, and with a nan"
        expect_error "*no readable record*$name.txt*" {loop_post [dict remove $loops $name]}
        expect_error "*$name.txt line 4 has 8 values, not 9*" {
            loop_post [dict replace $loops $name {copy tests/cases/loop_garbled.txt}]
        }
        expect_error "*$name.txt line 2: 'nan' is not a number*" {
            loop_post [dict replace $loops $name {text " frequency vv vv iv iv vi vi ii ii\n 1e3 nan 0 0 0 0 0 0 0\n"}]
        }
    }
}

case "wrdata tables keep their first column in order" {
    set dir [file join [pwd] build tests wrdata]
    file mkdir $dir
    set path [file join $dir table.txt]
    proc write_table {path text} {
        set channel [open $path w]
        puts $channel $text
        close $channel
    }
    puts "      a repeated scale value passes as ordered and fails as rising"
    write_table $path " time x\n 0 1\n 1e-9 2\n 1e-9 3"
    expect_equal [llength [wrdata::read_table $path {time x} ordered]] 3
    expect_error "*line 4: 1e-9 does not rise*" {wrdata::read_table $path {time x} rising}
    puts "      a single row and an infinite value"
    write_table $path " time x\n 0 1"
    expect_error "*holds fewer than two rows*" {wrdata::read_table $path {time x} ordered}
    write_table $path " time x\n 0 1\n 1e-9 inf"
    expect_error "*line 3: 'inf' is not a number*" {wrdata::read_table $path {time x} ordered}
}

case "known loop from ngspice against the hand figures" {
    set dir [file join [pwd] build tests loop_known]
    file delete -force $dir
    file mkdir $dir
    file copy .spiceinit $dir
    set deck [file join [pwd] tests cases loop_known.sp]
    puts "      ngspice -b tests/cases/loop_known.sp, in build/tests/loop_known"
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b $deck 2>@1} log]
    cd $here
    if {$code} {
        error "ngspice failed: $log"
    }
    foreach mode {dm cm} {
        foreach side {high low} {
            file copy [file join $dir ${mode}_mid.txt] [file join $dir ${mode}_$side.txt]
        }
    }
    set ::env(SIGNOFF_DIR) $dir
    puts "      tclsh benches/loop_figures.tcl, on the same folder"
    set output [exec tclsh benches/loop_figures.tcl]

    # |T| = 1 where (1 + x^2)(1 + x^2 / 90000) = 1000^2, x in MHz, so
    # x^2 = (-90001 + sqrt(90001^2 + 4 x 90000 x 999999)) / 2 = 258356 and x = 508.29 MHz,
    # and the margin is 180 - atan(508.29) - atan(508.29 / 300) = 180 - 89.89 - 59.45 = 30.66 deg
    set ugf [expr {sqrt((-90001 + sqrt(90001.0 ** 2 + 4 * 90000 * 999999)) / 2)}]
    set margin [expr {180 - (atan($ugf) + atan($ugf / 300)) * 180 / acos(-1)}]
    # The common-mode loop of 100 gives x^2 = (-90001 + sqrt(90001^2 + 4 x 90000 x 9999)) / 2 = 9082.4,
    # x = 95.30 MHz and 180 - 89.40 - 17.62 = 72.98 deg
    set cm_ugf [expr {sqrt((-90001 + sqrt(90001.0 ** 2 + 4 * 90000 * 9999)) / 2)}]
    set cm_margin [expr {180 - (atan($cm_ugf) + atan($cm_ugf / 300)) * 180 / acos(-1)}]
    # The sample phase's common-mode loop of 300 gives x^2 = (-90001 + sqrt(90001^2 + 4 x 90000 x 89999)) / 2
    # = 55622, x = 235.84 MHz and 180 - 89.76 - 38.17 = 52.07 deg
    set sample_ugf [expr {sqrt((-90001 + sqrt(90001.0 ** 2 + 4 * 90000 * 89999)) / 2)}]
    set sample_margin [expr {180 - (atan($sample_ugf) + atan($sample_ugf / 300)) * 180 / acos(-1)}]

    puts [format "      by hand %.2f deg at %.2f MHz, common mode %.2f deg at %.2f MHz, sample phase %.2f deg at %.2f MHz" \
        $margin $ugf $cm_margin $cm_ugf $sample_margin $sample_ugf]
    puts [format "      probe   %.2f deg at %.2f MHz, at the inputs %.2f deg, common mode %.2f deg" \
        [loop_figure $output phase_margin_deg] [loop_figure $output loop_ugf_mhz] \
        [loop_figure $output loop_gate_pm_deg] [loop_figure $output cm_phase_margin_deg]]
    expect_near [loop_figure $output phase_margin_deg] $margin 0.5
    expect_near [loop_figure $output loop_ugf_mhz] $ugf [expr {0.01 * $ugf}]
    expect_near [loop_figure $output loop_gate_pm_deg] $margin 0.5
    expect_near [loop_figure $output cm_phase_margin_deg] $sample_margin 0.5

    # Read each record of the probe at the inputs and of both phases on its own
    foreach name {dm_gate cm_mid cm_sample} hand_margin [list $margin $cm_margin $sample_margin] \
        hand_ugf [list $ugf $cm_ugf $sample_ugf] {
        set assessment [loop::assess [loop::tian [loop::read_record [file join $dir $name.txt] {vv iv vi ii}]]]
        set crossover [expr {[dict get $assessment crossover] / 1e6}]
        puts [format "      %s %.2f deg at %.2f MHz" $name [dict get $assessment margin] $crossover]
        expect_near [dict get $assessment margin] $hand_margin 0.5
        expect_near $crossover $hand_ugf [expr {0.01 * $hand_ugf}]
    }

    # Read the loop broken open, whose record holds T itself
    foreach mode {dm cm} hand_margin [list $margin $cm_margin] hand_ugf [list $ugf $cm_ugf] {
        set points [lmap row [loop::read_record [file join $dir ${mode}_broken.txt] broken] {lrange $row 0 2}]
        set broken [loop::assess $points]
        set crossover [expr {[dict get $broken crossover] / 1e6}]
        puts [format "      broken open, %s %.2f deg at %.2f MHz" $mode [dict get $broken margin] $crossover]
        expect_near [dict get $broken margin] $hand_margin 0.5
        expect_near $crossover $hand_ugf [expr {0.01 * $hand_ugf}]
    }
}

puts "mismatch of a device with m and mult"

# Run a deck with ngspice in a folder of its own under build/tests and return the log
proc ngspice_in_folder {folder name text} {
    set dir [file join [pwd] build tests $folder]
    file mkdir $dir
    file copy -force .spiceinit $dir
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b $path 2>@1} log]
    cd $here
    if {$code} {
        error "ngspice failed on $path: $log"
    }
    return $log
}

# Put the kit's tt models before the deck, with the mismatch switch and seed set as signoff sets them.
# Only the parameter and model files that a core nfet needs are included, which keeps a run to a
# quarter of a second.
proc mult_deck {switch seed} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set lines [split [string trimright [read_file tests/cases/mult_fingers.sp]] \n]
    set header [list [lindex $lines 0]]
    foreach {name value} [list MC_MM_SWITCH $switch MC_PR_SWITCH 0 corner_factor 1 process_mc_factor 1 mismatch_factor 1] {
        lappend header ".param $name=$value"
    }
    foreach file {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet} {
        lappend header ".include [file join $kit $file.spice]"
    }
    lappend header ".option seed=$seed" ".temp 27"
    return "[join [concat $header [lrange $lines 1 end]] \n]\n"
}

# Read the drain currents of the three arrangements from a log
proc mult_currents {log} {
    set currents {}
    foreach {key source} {mult vmult alone valone} {
        if {![regexp "\\mi\\($source\\)\\s*=\\s*(\\S+)" $log -> value]} {
            error "no current in $source"
        }
        dict set currents $key [expr {-$value}]
    }
    set fingers {}
    for {set finger 1} {$finger <= 20} {incr finger} {
        if {![regexp "\\mi\\(vf$finger\\)\\s*=\\s*(\\S+)" $log -> value]} {
            error "no current in finger $finger"
        }
        lappend fingers [expr {-$value}]
    }
    dict set currents fingers $fingers
    dict set currents separate [tcl::mathop::+ {*}$fingers]
    return $currents
}

# Return the sample standard deviation over the mean
proc relative_spread {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1)) / $mean}]
}

# Fail when two spreads differ by more than the band's factor either way
proc spreads_agree {name spread reference band} {
    set ratio [expr {$spread / $reference}]
    if {$ratio > $band || $ratio < 1.0 / $band} {
        error [format "%s spread %.3f%% against %.3f%%, ratio %.2f outside %.2f to %.2f" \
            $name [expr {100 * $spread}] [expr {100 * $reference}] $ratio [expr {1.0 / $band}] $band]
    }
}

file delete -force [file join build tests mult]
set mult_seeds {}
for {set seed 1} {$seed <= 48} {incr seed} {
    lappend mult_seeds $seed
}

# Over N seeds ln(s) of a sample standard deviation has a standard error of 1 / sqrt(2 (N - 1)),
# so ln(s1 / s2) of two independent ones has 1 / sqrt(N - 1). Three of those give a factor of 1.55
# either way over 48 seeds, where a missing mult moves the ratio by sqrt(20) = 4.47.
set mult_band [expr {exp(3 / sqrt([llength $mult_seeds] - 1))}]

case "m alone, m with mult and 20 fingers carry one current without mismatch" {
    puts "      ngspice -b in build/tests/mult, MC_MM_SWITCH=0"
    set log [ngspice_in_folder mult nominal [mult_deck 0 1]]
    set currents [mult_currents $log]
    set separate [dict get $currents separate]
    puts [format "      %.4f mA with mult, %.4f mA alone, %.4f mA in 20 fingers" \
        [expr {1e3 * [dict get $currents mult]}] [expr {1e3 * [dict get $currents alone]}] [expr {1e3 * $separate}]]
    expect_near [dict get $currents mult] $separate [expr {1e-4 * $separate}]
    expect_near [dict get $currents alone] $separate [expr {1e-4 * $separate}]
    foreach quantity {gm id} {
        if {![regexp "\\\[$quantity\\\]\\s*=\\s*(\\S+)" $log -> $quantity]} {
            error "no $quantity of the device with m alone"
        }
    }
    set ::mult_gm_over_id [expr {$gm / $id}]
}

case "mismatch draw follows the seed and differs between devices" {
    puts "      ngspice -b in build/tests/mult, MC_MM_SWITCH=1, seeds [lindex $mult_seeds 0] to [lindex $mult_seeds end]"
    set ::mult_runs {}
    foreach seed $mult_seeds {
        dict set ::mult_runs $seed [mult_currents [ngspice_in_folder mult seed_$seed [mult_deck 1 $seed]]]
    }
    foreach key {mult alone separate} {
        set ::mult_spread($key) [relative_spread [lmap seed $mult_seeds {dict get $::mult_runs $seed $key}]]
    }
    puts [format "      spread %.3f%% with m and mult, %.3f%% with m alone, %.3f%% in 20 fingers" \
        [expr {100 * $::mult_spread(mult)}] [expr {100 * $::mult_spread(alone)}] [expr {100 * $::mult_spread(separate)}]]

    # Repeat the first seed and expect its draw again
    set seed [lindex $mult_seeds 0]
    set again [mult_currents [ngspice_in_folder mult again [mult_deck 1 $seed]]]
    expect_equal $again [dict get $::mult_runs $seed]

    # Expect a new draw at every seed and on every finger
    set alone [lmap seed $mult_seeds {dict get $::mult_runs $seed alone}]
    set draws [llength [lsort -unique -real $alone]]
    if {$draws != [llength $mult_seeds]} {
        error "[llength $mult_seeds] seeds give $draws draws"
    }
    dict for {seed currents} $::mult_runs {
        if {[llength [lsort -unique -real [dict get $currents fingers]]] != 20} {
            error "fingers share a draw at seed $seed"
        }
    }

    # Compare the fingers' spread within each run with one finger's spread over the seeds
    set sum 0.0
    dict for {seed currents} $::mult_runs {
        set sum [expr {$sum + [relative_spread [dict get $currents fingers]] ** 2}]
    }
    set within [expr {sqrt($sum / [dict size $::mult_runs])}]
    puts [format "      one finger spreads %.3f%% within a run" [expr {100 * $within}]]
    spreads_agree "within a run" $within $::mult_spread(alone) $::mult_band
}

case "device with m and mult spreads as its separate fingers" {
    expect_near [relative_spread {1 2 3}] 0.5 1e-12
    puts [format "      ratio %.3f, band %.2f to %.2f" [expr {$::mult_spread(mult) / $::mult_spread(separate)}] \
        [expr {1.0 / $::mult_band}] $::mult_band]
    spreads_agree "m and mult" $::mult_spread(mult) $::mult_spread(separate) $::mult_band
}

case "device with m alone spreads as one finger" {
    # The kit draws a vth0 shift of 5.456 mV / sqrt(l w mult) with l and w in um, 7.044 mV for one
    # 4/0.15 finger, and the drain current moves by gm / id of it
    set hand [expr {$::mult_gm_over_id * 5.456e-3 / sqrt(4 * 0.15)}]
    puts [format "      gm/id %.2f /V gives %.3f%% by hand, ratio to the fingers %.3f against sqrt(20) = %.3f" \
        $::mult_gm_over_id [expr {100 * $hand}] [expr {$::mult_spread(alone) / $::mult_spread(separate)}] [expr {sqrt(20)}]]
    spreads_agree "m alone" $::mult_spread(alone) $hand $::mult_band
    spreads_agree "m alone" $::mult_spread(alone) [expr {sqrt(20) * $::mult_spread(separate)}] $::mult_band
    expect_error "m alone spread *outside*" {
        spreads_agree "m alone" $::mult_spread(alone) $::mult_spread(separate) $::mult_band
    }
}

puts "OTA operating point post step"

# Run the post step as signoff does, on the tt set and its DUT netlist with some files given as text or left out
proc ota_post {{changes {}} {missing {}}} {
    set dir [file join [pwd] build tests ota_post]
    file delete -force $dir
    file mkdir $dir
    foreach name {sat_mid sat_high sat_low gm_mid noise cm cells} {
        if {$name eq "cells"} {
            set path [file join $dir cells.spice]
            set source tests/fixtures/ota_op_cells.spice
        } else {
            set path [file join $dir $name.txt]
            set source tests/cases/ota_op_$name.txt
        }
        if {$name in $missing} {
            continue
        } elseif {[dict exists $changes $name]} {
            set channel [open $path w]
            puts -nonewline $channel [dict get $changes $name]
            close $channel
        } else {
            file copy $source $path
        }
    }
    set ::env(SIGNOFF_DIR) $dir
    if {[catch {exec tclsh benches/ota_op.tcl 2>@1} output]} {
        error $output
    }
    return $output
}

proc ota_figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in '$output'"
    }
    return $value
}

proc ota_table {name} {
    return [read_file tests/cases/ota_op_$name.txt]
}

# Replace some values of one device in a table, keeping the ngspice layout
proc ota_plant {text device values} {
    set names {}
    set planted 0
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        set index [lsearch -exact $names $device]
        if {$key eq "device"} {
            set names [lrange $words 1 end]
        } elseif {$index >= 0 && [dict exists $values $key]} {
            set words [lreplace $words $index+1 $index+1 [dict get $values $key]]
            set line [format %11s $key][join [lmap word [lrange $words 1 end] {format %22s $word}] ""]
            incr planted
        }
        lappend lines $line
    }
    if {$planted != [dict size $values]} {
        error "planted $planted of [dict keys $values] in $device"
    }
    return [join $lines \n]
}

# Keep the blocks of a table that hold any of the devices named
proc ota_blocks {text devices} {
    set kept {}
    foreach block [split [regsub -all {\n\n} $text \x01] \x01] {
        if {[regexp -line {^\s*device\s+(.*)$} $block -> names]} {
            foreach device $devices {
                if {$device in $names} {
                    lappend kept $block
                    break
                }
            }
        }
    }
    return "[join $kept \n\n]\n\n"
}

set ota_first m.xdut.xvn_m.msky130_
set ota_last m.xdut.xb0.msky130_fd

case "tt set from ngspice prints its three figures" {
    set output [ota_post]
    expect_equal [llength [regexp -all -line -inline {^\S+ = \S+$} $output]] 3
    expect_equal [ota_figure $output noise_factor] 4.982
    expect_equal [ota_figure $output min_sat_margin_mv] 62.01
    expect_equal [ota_figure $output cm_error_mv] 0.133
    foreach point {mid high low} device {xm51 xm49 xm51} margin {62.2 62.0 62.0} {
        if {![regexp -line "^ota_op: at the $point output the least margin is $margin mV, in m\\.xdut\\.xsink\\.$device\\." $output]} {
            error "no $margin mV log line for $point in '$output'"
        }
    }
}
case "least margin just past 50 mV" {
    foreach margin {50.1 49.9} vds {0.2501 0.2499} {
        set table [ota_plant [ota_table sat_high] m.xdut.xsink.xm48.msk [list vds $vds vdsat 0.2]]
        set output [ota_post [dict create sat_high $table]]
        set figure [ota_figure $output min_sat_margin_mv]
        puts "      a $margin mV device reads $figure"
        expect_near $figure $margin 1e-9
        if {![regexp -line "^ota_op: at the high output the least margin is $margin mV, in m\\.xdut\\.xsink\\.xm48\\.msk$" $output]} {
            error "no log line for m.xdut.xsink.xm48.msk in '$output'"
        }
    }
}
case "least margin first or last in the table, at each point in turn" {
    foreach worst {mid high low} {
        foreach least [list $ota_first $ota_last] other [list $ota_last $ota_first] {
            set changes {}
            foreach point {mid high low} {
                set table [ota_table sat_$point]
                if {$point eq $worst} {
                    set table [ota_plant $table $least {vds 0.255 vdsat 0.2}]
                    set table [ota_plant $table $other {vds 0.256 vdsat 0.2}]
                } else {
                    set table [ota_plant $table $least {vds 0.257 vdsat 0.2}]
                }
                dict set changes sat_$point $table
            }
            set output [ota_post $changes]
            set figure [ota_figure $output min_sat_margin_mv]
            puts "      55 mV in $least at the $worst output reads $figure"
            expect_equal $figure 55.00
            if {![regexp -line "^ota_op: at the $worst output the least margin is 55.0 mV, in $least$" $output]} {
                error "no log line for $least at $worst in '$output'"
            }
        }
    }
}
case "CM error takes the largest magnitude at each point in turn" {
    foreach record {
        "mid 3.2\nhigh 1.1\nlow -2.0\n"
        "mid 1.1\nhigh -3.2\nlow 2.0\n"
        "mid -2.0\nhigh 1.1\nlow 3.2\n"
        "low -10.004\nhigh 9.998\nmid 0.5\n"
    } want {3.200 3.200 3.200 10.004} {
        set figure [ota_figure [ota_post [dict create cm $record]] cm_error_mv]
        puts "      [join [split [string trim $record] \n] {, }] reads $figure"
        expect_equal $figure $want
    }
}
case "a device with its drain and source swapped reads its margin by the size of Vds" {
    foreach vds {-0.255 0.255} {
        set table [ota_plant [ota_table sat_mid] m.xdut.xsink.xm50.msk [list vds $vds vdsat 0.2]]
        set figure [ota_figure [ota_post [dict create sat_mid $table]] min_sat_margin_mv]
        puts "      Vds of $vds V over a 0.2 V Vdsat reads $figure"
        expect_equal $figure 55.00
    }
}
case "a device under 1 nA is skipped and one just over is counted" {
    foreach sign {1 -1} {
        set table [ota_table sat_mid]
        set table [ota_plant $table m.xdut.xsink.xm51.msk [list vds 0.05 vdsat 0.3 id [expr {$sign * 0.99e-9}]]]
        set table [ota_plant $table m.xdut.xsink.xm50.msk [list vds 0.256 vdsat 0.2 id [expr {$sign * 1.01e-9}]]]
        set figure [ota_figure [ota_post [dict create sat_mid $table]] min_sat_margin_mv]
        puts "      [expr {$sign * 0.99}] nA at -250 mV and [expr {$sign * 1.01}] nA at 56 mV read $figure"
        expect_equal $figure 56.00
    }
}
case "reference stack devices are skipped and their neighbours counted" {
    set table [ota_table sat_low]
    set table [ota_plant $table m.xdut.xn4.msky130_fd {vds 0.05 vdsat 0.35 id 2e-5}]
    set table [ota_plant $table m.xdut.xp6.msky130_fd {vds 0.05 vdsat 0.35 id 2e-5}]
    set table [ota_plant $table m.xdut.xns.msky130_fd {vds 0.258 vdsat 0.2}]
    set high [ota_plant [ota_table sat_high] m.xdut.xpi.msky130_fd {vds 0.259 vdsat 0.2}]
    set output [ota_post [dict create sat_low $table sat_high $high]]
    expect_equal [ota_figure $output min_sat_margin_mv] 58.00
    if {![regexp -line {^ota_op: at the high output the least margin is 59.0 mV, in m\.xdut\.xpi\.msky130_fd$} $output]} {
        error "m.xdut.xpi.msky130_fd is not the least at high in '$output'"
    }
}
case "a table with every device skipped stops the post step" {
    set table [ota_plant [ota_table sat_mid] m.xdut.xsink.xm51.msk {id 0.5e-9}]
    set table [ota_blocks $table {m.xdut.xp6.msky130_fd m.xdut.xp3.msky130_fd m.xdut.xn9.msky130_fd
        m.xdut.xn6.msky130_fd m.xdut.xn3.msky130_fd m.xdut.xsink.xm51.msk}]
    expect_equal [regexp -all -line {^\s*device\s} $table] 6
    expect_error "*no biased device in the table*" {ota_post [dict create sat_mid $table]}
}

# Build a gm table from the pair's end blocks and some others, with scale times 8 mS in the pair
proc ota_pair_table {scale} {
    set table [ota_blocks [ota_table gm_mid] {m.xdut.xvn_m.msky130_ m.xdut.xpair.xm41.msk
        m.xdut.xpair.xm40.msk m.xdut.xpair.xd1.msky}]
    foreach device {xm41 xm40 xm39 xm38} gm {2.5e-3 2.5e-3 1.5e-3 1.5e-3} {
        set table [ota_plant $table m.xdut.xpair.$device.msk [list gm [expr {$scale * $gm}]]]
    }
    return $table
}
case "noise factor by hand" {
    # The pair holds 8 mS and m.xdut.xt another 16.9 mS that must be left out, so at 27 C
    # F = (4e-9)^2 x (8e-3 / 2) / (8 x 1.380649e-23 x 300.15) = 6.4e-20 / 3.3152e-20 = 1.930
    # and at -40 C the same density over 8 x 1.380649e-23 x 233.15 = 2.5752e-20 gives 2.485
    foreach celsius {27 -40} {
        set hand [expr {(4e-9 ** 2) * (8e-3 / 2) / (8 * 1.380649e-23 * ($celsius + 273.15))}]
        set output [ota_post [dict create gm_mid [ota_pair_table 1] \
            noise "input_density 4e-9\ntemperature $celsius\n"]]
        set figure [ota_figure $output noise_factor]
        puts [format "      at %d C by hand %.3f, post step %s" $celsius $hand $figure]
        expect_near $figure $hand 0.0006
    }
}
case "noise factor takes half the pair's gm, not all of it" {
    set hand [expr {(4e-9 ** 2) * (8e-3 / 2) / (8 * 1.380649e-23 * 300.15)}]
    set noise "input_density 4e-9\ntemperature 27\n"
    set figure [ota_figure [ota_post [dict create gm_mid [ota_pair_table 1] noise $noise]] noise_factor]
    puts [format "      half the pair gives %.3f, the whole pair %.3f, post step %s" $hand [expr {2 * $hand}] $figure]
    expect_near $figure $hand 0.0006
    if {abs($figure - 2 * $hand) < 0.5 * $hand} {
        error "$figure is the whole pair's figure"
    }

    # Halve the pair and the factor halves with it
    set figure [ota_figure [ota_post [dict create gm_mid [ota_pair_table 0.5] noise $noise]] noise_factor]
    puts [format "      a 4 mS pair by hand %.3f, post step %s" [expr {$hand / 2}] $figure]
    expect_near $figure [expr {$hand / 2}] 0.0006
}
case "sat tables that are missing, empty or garbled stop the post step" {
    set mid [ota_table sat_mid]
    puts "      missing and empty sat tables"
    expect_error "*no readable device table*sat_high.txt*" {ota_post {} sat_high}
    expect_error "*no device in*sat_low.txt*" {ota_post [dict create sat_low ""]}
    puts "      values that are not numbers"
    expect_error "*value '0.2x' in *sat_mid.txt is not a finite number*" {
        ota_post [dict create sat_mid [ota_plant $mid m.xdut.xsink.xm51.msk {vdsat 0.2x}]]
    }
    expect_error "ota_op: *" {ota_post [dict create sat_mid [ota_plant $mid m.xdut.xsink.xm51.msk {vdsat nan}]]}
    expect_error "*value 'inf' in *sat_mid.txt is not a finite number*" {
        ota_post [dict create sat_mid [ota_plant $mid m.xdut.xsink.xm51.msk {vdsat inf}]]
    }
    puts "      a row that matches no device line"
    set short [regsub {(\n\s+vds(?:\s+\S+){2})\s+\S+} $mid {\1}]
    expect_error "*line '*vds * in *sat_mid.txt does not match its device line*" {ota_post [dict create sat_mid $short]}
}
case "a sat table cut short in a block stops the post step" {
    set mid [ota_table sat_mid]
    puts "      the last block without its id row"
    set cut [string range $mid 0 [string last "\n         id" $mid]]
    expect_error "*device block of m.xdut.xb1s.msky130_f in *sat_mid.txt ends before its rows*" {
        ota_post [dict create sat_mid $cut]
    }
    puts "      the first block without its id row"
    set cut [regsub {\n\s+id[^\n]*} $mid ""]
    expect_error "*device block of m.xdut.xvn_m.msky130_ in *sat_mid.txt ends before its rows*" {
        ota_post [dict create sat_mid $cut]
    }
}
case "records and gm tables that are missing or garbled stop the post step" {
    puts "      records without low or temperature"
    expect_error "*cm.txt has no low*" {ota_post [dict create cm "mid 0.131393\nhigh 0.132804\n"]}
    expect_error "*noise.txt has no temperature*" {ota_post [dict create noise "input_density 4.24873E-09\n"]}
    puts "      a gm table with no pair device"
    set others [ota_blocks [ota_table gm_mid] {m.xdut.xvn_m.msky130_ m.xdut.xb0.msky130_fd}]
    expect_error "*no input pair device in*gm_mid.txt*" {ota_post [dict create gm_mid $others]}
}

# Run the post step on the flat netlist and its tables, the same at all three points
proc ota_flat {{changes {}}} {
    set sat [read_file tests/cases/ota_op_flat_sat.txt]
    set flat [dict create cells [read_file tests/cases/ota_op_flat.spice] \
        sat_mid $sat sat_high $sat sat_low $sat gm_mid [read_file tests/cases/ota_op_flat_gm.txt]]
    return [ota_post [dict merge $flat $changes]]
}

case "reference stack devices are found by their nets in a flat netlist with renumbered names" {
    # X12 and X6 sit in triode at -260 and -250 mV, and X8 at 70 mV is the least of the rest
    set output [ota_flat]
    expect_equal [ota_figure $output min_sat_margin_mv] 70.00
    if {![regexp -line {^ota_op: at the mid output the least margin is 70.0 mV, in m\.xdut\.x8\.msky130_fd_$} $output]} {
        error "m.xdut.x8.msky130_fd_ is not the least at mid in '$output'"
    }

    puts "      the stacks' top devices X7 and X9 at -100 mV are skipped"
    set table [read_file tests/cases/ota_op_flat_sat.txt]
    set table [ota_plant $table m.xdut.x7.msky130_fd_ {vds 0.2 vdsat 0.3}]
    set table [ota_plant $table m.xdut.x9.msky130_fd_ {vds -0.2 vdsat 0.3}]
    expect_equal [ota_figure [ota_flat [dict create sat_low $table]] min_sat_margin_mv] 70.00

    puts "      X17, which shares VCN0 with the n stack, is counted at 60 mV"
    set table [ota_plant [read_file tests/cases/ota_op_flat_sat.txt] m.xdut.x17.msky130_fd {vds -0.18 vdsat 0.12}]
    set output [ota_flat [dict create sat_high $table]]
    expect_equal [ota_figure $output min_sat_margin_mv] 60.00
    if {![regexp -line {^ota_op: at the high output the least margin is 60.0 mV, in m\.xdut\.x17\.msky130_fd$} $output]} {
        error "m.xdut.x17.msky130_fd is not the least at high in '$output'"
    }
}
case "the pair is found by its nets in a flat netlist and gives the hierarchical noise factor" {
    # X1 to X4 hold 2.5, 2.5, 1.5 and 1.5 mS, the pair of ota_pair_table, and X0 on TAIL another 16.9 mS
    # that must be left out. X2 names TAIL as its drain and X4 takes it through an rc piece.
    set noise "input_density 4e-9\ntemperature 27\n"
    set hand [expr {(4e-9 ** 2) * (8e-3 / 2) / (8 * 1.380649e-23 * 300.15)}]
    set flat [ota_figure [ota_flat [dict create noise $noise]] noise_factor]
    set hierarchical [ota_figure [ota_post [dict create gm_mid [ota_pair_table 1] noise $noise]] noise_factor]
    puts [format "      by hand %.3f, flat %s, hierarchical %s" $hand $flat $hierarchical]
    expect_equal $flat $hierarchical
    expect_near $flat $hand 0.0006
}
case "a missing DUT netlist or one without the ota subcircuit stops the post step" {
    puts "      no cells.spice"
    expect_error "ota_op: no readable DUT netlist at *cells.spice*" {ota_post {} cells}
    puts "      the OTA renamed ota_core"
    set cells [regsub -all -line {^(\.(?:subckt|ends)) ota\M} [read_file tests/fixtures/ota_op_cells.spice] {\1 ota_core}]
    expect_error "ota_op: *cells.spice has no subcircuit ota*" {ota_post [dict create cells $cells]}
}
case "a table device missing from the netlist stops the post step" {
    puts "      XQS left out of the hierarchical netlist"
    set cells [regsub -line {^XQS .*$} [read_file tests/fixtures/ota_op_cells.spice] ""]
    expect_error "ota_op: device m.xdut.xqs.msky130_fd in *sat_mid.txt matches no kit device of cells.spice*" {
        ota_post [dict create cells $cells]
    }
    puts "      the hierarchical tables on the flat netlist"
    expect_error "ota_op: device m.xdut.xvn_m.msky130_ in *sat_mid.txt matches no kit device of cells.spice*" {
        ota_post [dict create cells [read_file tests/cases/ota_op_flat.spice]]
    }
}
case "a cut name that two devices share stops the post step" {
    # ngspice cuts both xreference.xn1 and xreference.xn10 to m.xdut.xreference.xn1
    set reference "XREFERENCE VREFN VCN0 VSS VSS ref_stack\n.ends\n\n.subckt ref_stack D G S B\n"
    append reference "XN1 D G M B sky130_fd_pr__nfet_01v8 w=5 l=0.3\n"
    append reference "XN10 M G S B sky130_fd_pr__nfet_01v8 w=5 l=0.3\n.ends\n"
    set cells [string map [list ".ends\n" $reference] [read_file tests/cases/ota_op_flat.spice]]
    set table [string map {m.xdut.x8.msky130_fd_ m.xdut.xreference.xn1} [read_file tests/cases/ota_op_flat_sat.txt]]
    expect_error "ota_op: device m.xdut.xreference.xn1 in *sat_mid.txt could be any of xreference.xn1, xreference.xn10,*" {
        ota_flat [dict create cells $cells sat_mid $table]
    }
}
case "a netlist with no reference stack or no pair device stops the post step" {
    set flat [read_file tests/cases/ota_op_flat.spice]
    puts "      the stacks' inner nets renamed SN1, SN2 and SP1"
    set cells [regsub -all {(\s)([NP][1-9])(?=\s|__)} $flat {\1S\2}]
    expect_error "ota_op: no device of ota in *cells.spice has its drain or source on a reference stack net,*" {
        ota_flat [dict create cells $cells]
    }
    puts "      the tail renamed TAILS"
    set cells [regsub -all {(\s)TAIL(?=\s|__)} $flat {\1TAILS}]
    expect_error "ota_op: no device of ota in *cells.spice has its gate on INP or INN and its source on TAIL*" {
        ota_flat [dict create cells $cells]
    }
}

puts "OTA AC post step"

# Run the AC post step on the small netlist, its table and its loads, with some files given as text or left out
proc ota_ac_post {{changes {}} {missing {}}} {
    set dir [file join [pwd] build tests ota_ac_post]
    file delete -force $dir
    file mkdir $dir
    foreach {name file} {cells cells.spice gm gm.txt loads loads.txt} {
        set path [file join $dir $file]
        if {$name in $missing} {
            continue
        } elseif {[dict exists $changes $name]} {
            set channel [open $path w]
            puts -nonewline $channel [dict get $changes $name]
            close $channel
        } else {
            file copy tests/cases/ota_ac_$file $path
        }
    }
    set ::env(SIGNOFF_DIR) $dir
    if {[catch {exec tclsh benches/ota_ac.tcl 2>@1} output]} {
        error $output
    }
    return $output
}

proc ota_ac_flat {{changes {}}} {
    set flat [dict create cells [read_file tests/cases/ota_ac_flat.spice] gm [read_file tests/cases/ota_ac_flat_gm.txt]]
    return [ota_ac_post [dict merge $flat $changes]]
}

# Check both figures and that each booster's log line names its device count
proc ota_ac_expect {output booster_p booster_n count_p count_n} {
    expect_equal [llength [regexp -all -line -inline {^\S+ = \S+$} $output]] 2
    expect_equal [ota_figure $output booster_p_mhz] $booster_p
    expect_equal [ota_figure $output booster_n_mhz] $booster_n
    foreach booster {booster_p booster_n} count [list $count_p $count_n] {
        if {![regexp -line "^ota_ac: $booster input gm \\S+ S from $count devices?, load \\S+ fF$" $output]} {
            error "no log line for $booster from $count devices in '$output'"
        }
    }
}

case "booster figures from a small netlist by hand" {
    # XVP_S holds 1.2 mS over 0.8 pF and XUP_S 0.9 mS over 0.5 pF, so
    # booster_p = 1.2e-3 / (2 pi 0.8e-12) = 238.73 MHz and booster_n = 0.9e-3 / (2 pi 0.5e-12) = 286.48 MHz
    set output [ota_ac_post]
    set pi [expr {acos(-1)}]
    set hand_p [expr {1.2e-3 / (2 * $pi * 0.8e-12) / 1e6}]
    set hand_n [expr {0.9e-3 / (2 * $pi * 0.5e-12) / 1e6}]
    puts [format "      by hand %.2f and %.2f MHz, post step %s and %s" $hand_p $hand_n \
        [ota_figure $output booster_p_mhz] [ota_figure $output booster_n_mhz]]
    ota_ac_expect $output [format %.1f $hand_p] [format %.1f $hand_n] 1 1
}
case "split and renumbered booster devices in a flat netlist sum to the same figures" {
    # X3 and X8 hold 0.55 and 0.65 mS, and X10 to X17 hold 0.9 mS between them
    set output [ota_ac_flat]
    puts "      [join [regexp -all -line -inline {^ota_ac: .*$} $output] "\n      "]"
    ota_ac_expect $output 238.7 286.5 2 8
}
case "ngspice's tt table on the schematic gives the deck's own figures" {
    # The table is the one that ota_ac wrote at tt on the schematic, and the loads are that run's record.
    # ota_op's copied netlist names and connects the same devices.
    set output [ota_ac_post [dict create cells [read_file tests/fixtures/ota_op_cells.spice] \
        gm [read_file tests/fixtures/ota_ac_gm.txt] loads "load_p 8.39964E-13\nload_n 5.41208E-13\n"]]
    ota_ac_expect $output 232.2 272.3 1 1
}
case "a missing or garbled table or load record stops the post step" {
    puts "      a missing and a garbled table"
    expect_error "ota_ac: no readable device table at *gm.txt*" {ota_ac_post {} gm}
    set table [ota_plant [read_file tests/cases/ota_ac_gm.txt] m.xdut.xvp_s.msky130_ {gm 0.0012x}]
    expect_error "ota_ac: value '0.0012x' in *gm.txt is not a finite number*" {ota_ac_post [dict create gm $table]}
    puts "      a missing record, one without load_n and one with a unit"
    expect_error "ota_ac: no readable record at *loads.txt*" {ota_ac_post {} loads}
    expect_error "ota_ac: record *loads.txt has no load_n*" {ota_ac_post [dict create loads "load_p 8e-13\n"]}
    expect_error "ota_ac: line 'load_p 8e-13 F' in *loads.txt is not a name and a value*" {
        ota_ac_post [dict create loads "load_p 8e-13 F\nload_n 5e-13\n"]
    }
}
case "a netlist or table without a booster's input devices stops the post step" {
    puts "      XVP_S left out of the netlist"
    set cells [regsub -line {^XVP_S .*$} [read_file tests/cases/ota_ac_cells.spice] ""]
    expect_error "ota_ac: no device of ota in *cells.spice has its gate on FP and its source on VP_T*" {
        ota_ac_post [dict create cells $cells]
    }
    puts "      XUP_S with its gate on XN"
    set cells [regsub -line {^XUP_S GNP XP } [read_file tests/cases/ota_ac_cells.spice] {XUP_S GNP XN }]
    expect_error "ota_ac: no device of ota in *cells.spice has its gate on XP and its source on UP_T*" {
        ota_ac_post [dict create cells $cells]
    }
    puts "      X8's block left out of the flat table"
    set table [ota_blocks [read_file tests/cases/ota_ac_flat_gm.txt] {m.xdut.x17.msky130_fd m.xdut.x14.msky130_fd
        m.xdut.x11.msky130_fd m.xdut.x5.msky130_fd_ m.xdut.x2.msky130_fd_}]
    expect_error "ota_ac: *gm.txt holds 1 of the 2 devices with their gate on FP and their source on VP_T*" {
        ota_ac_flat [dict create gm $table]
    }
    puts "      XVP_S at 0 S"
    set table [ota_plant [read_file tests/cases/ota_ac_gm.txt] m.xdut.xvp_s.msky130_ {gm 0}]
    expect_error "ota_ac: the input devices on FP and VP_T hold 0.0 S in *gm.txt*" {ota_ac_post [dict create gm $table]}
}
case "a load of zero or less stops the post step" {
    foreach {name value} {load_p 0 load_n -5.41208E-13 load_p nan} {
        set loads [dict create load_p 8e-13 load_n 5e-13]
        dict set loads $name $value
        puts "      $name of $value F"
        expect_error "ota_ac: $name in *loads.txt is $value F, not a positive capacitance*" {
            ota_ac_post [dict create loads [join [dict values [dict map {key load} $loads {list $key $load}]] \n]]
        }
    }
}

puts "OTA start-up post step"

# Write a start-up record in the bench's layout, one CM error for each 20 ns cycle
# PHI2 is high from 10 to 19 ns of each cycle, and the CM error is 30 mV higher outside it,
# as the switches' kicks put it in the gaps and the sample phase.
proc startup_record {path holds} {
    set channel [open $path w]
    puts $channel [format " %-15s %-15s %-15s " time cm_error v(phi2)]
    set count [llength $holds]
    for {set k 0} {$k <= $count * 80} {incr k} {
        set cycle [expr {min($k / 80, $count - 1)}]
        set phase [expr {$k % 80}]
        if {$phase == 40 || $phase == 76} {
            set phi2 0.9
        } elseif {$phase > 40 && $phase < 76} {
            set phi2 1.8
        } else {
            set phi2 0.0
        }
        set value [lindex $holds $cycle]
        if {$phi2 < 1.8} {
            set value [expr {$value + 0.03}]
        }
        puts $channel [format " %.8e % .8e % .8e " [expr {$k * 0.25e-9}] $value $phi2]
    }
    close $channel
}

# Return 30 cycles' CM errors, all at a base value but those given as {cycle value}
proc startup_holds {base {changes {}}} {
    set holds [lrepeat 30 $base]
    foreach {cycle value} $changes {
        lset holds $cycle $value
    }
    return $holds
}

# Run the post step as signoff does, on records written from CM errors or given as text
proc startup_post {records} {
    set dir [file join [pwd] build tests startup_post]
    file delete -force $dir
    file mkdir $dir
    dict for {start source} $records {
        set path [file join $dir cm_$start.txt]
        if {[dict exists $source text]} {
            set channel [open $path w]
            puts -nonewline $channel [dict get $source text]
            close $channel
        } else {
            startup_record $path $source
        }
    }
    set ::env(SIGNOFF_DIR) $dir
    if {[catch {exec tclsh benches/ota_startup.tcl 2>@1} output]} {
        error $output
    }
    return $output
}

proc startup_figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in '$output'"
    }
    return $value
}

case "start-up against a hand calculation" {
    puts "      the CM error falls by 0.8 each cycle from 900 mV"
    set holds {}
    for {set k 0} {$k < 30} {incr k} {
        lappend holds [expr {0.9 * pow(0.8, $k)}]
    }
    set output [startup_post [dict create high $holds low [lmap value $holds {expr {-$value}}]]]

    # 0.9 x 0.8^19 lies 11.6 mV from the last sample and 0.9 x 0.8^20 lies 9.0 mV from it
    expect_equal [startup_figure $output cm_settle_high_ns] 418.5
    expect_equal [startup_figure $output cm_settle_low_ns] 418.5
    expect_equal [startup_figure $output cm_final_high_mv] 1.39
    expect_equal [startup_figure $output cm_final_low_mv] -1.39
}
case "kicks outside the hold phase are not read" {
    set output [startup_post [dict create high [startup_holds 0.005] low [startup_holds -0.005]]]
    expect_equal [startup_figure $output cm_settle_ns] 18.5
    expect_equal [startup_figure $output cm_final_high_mv] 5.00
}
case "a sample just past the 10 mV band" {
    foreach offset {0.0101 -0.0101} {
        puts "      [expr {$offset * 1e3}] mV at cycle 10"
        set holds [startup_holds 0.005 [list 10 [expr {0.005 + $offset}]]]
        set output [startup_post [dict create high $holds low [startup_holds 0.005]]]
        expect_equal [startup_figure $output cm_settle_high_ns] 238.5
    }
    foreach offset {0.0099 -0.0099} {
        puts "      [expr {$offset * 1e3}] mV at cycle 10"
        set holds [startup_holds 0.005 [list 10 [expr {0.005 + $offset}]]]
        set output [startup_post [dict create high $holds low [startup_holds 0.005]]]
        expect_equal [startup_figure $output cm_settle_high_ns] 18.5
    }
}
case "the later start is the figure in either order" {
    set early [startup_holds 0.002 {5 0.5}]
    set late [startup_holds 0.002 {12 -0.5}]
    puts "      high late, low early"
    set output [startup_post [dict create high $late low $early]]
    expect_equal [startup_figure $output cm_settle_high_ns] 278.5
    expect_equal [startup_figure $output cm_settle_low_ns] 138.5
    expect_equal [startup_figure $output cm_settle_ns] 278.5
    puts "      high early, low late"
    set output [startup_post [dict create high $early low $late]]
    expect_equal [startup_figure $output cm_settle_high_ns] 138.5
    expect_equal [startup_figure $output cm_settle_low_ns] 278.5
    expect_equal [startup_figure $output cm_settle_ns] 278.5
}
case "a missing or garbled record stops the post step" {
    set good [startup_holds 0.005]
    puts "      a missing record"
    expect_error "*no readable record at *cm_low.txt*" {startup_post [dict create high $good]}
    puts "      an empty record and one with other columns"
    expect_error "*cm_high.txt is empty*" {startup_post [dict create high {text ""} low $good]}
    expect_error "*cm_low.txt has header 'time cm v(phi2)'*" {
        startup_post [dict create high $good low {text " time cm v(phi2)\n 0 0.9 0\n 1e-9 0.9 0\n"}]
    }
    puts "      a value that is not a number, a short line and time running backwards"
    set header " time cm_error v(phi2)\n"
    expect_error "*cm_high.txt line 2: 'nan' is not a number*" {
        startup_post [dict create high [list text "$header 0 nan 0\n 1e-9 0.1 0\n"] low $good]
    }
    expect_error "*cm_high.txt line 3 has 2 values, not 3*" {
        startup_post [dict create high [list text "$header 0 0.1 0\n 1e-9 0.1\n"] low $good]
    }
    expect_error "*cm_low.txt line 4: 0.5e-9 runs backwards*" {
        startup_post [dict create high $good low [list text "$header 0 0.1 0\n 1e-9 0.1 1.8\n 0.5e-9 0.1 0\n"]]
    }
    puts "      a record cut before PHI2 falls"
    expect_error "*no falling edge of PHI2 in *cm_high.txt*" {
        startup_post [dict create high [list text "$header 0 0.1 0\n 1e-9 0.1 1.8\n 2e-9 0.1 1.8\n"] low $good]
    }
}

puts "extracted netlist reduction"
source [file join $root reduce reduce.tcl]

# Reduce a case netlist and return the reduced netlist and its summary
proc reduce_case {name} {
    ::reduce::reduce [::reduce::read_netlist [file join tests cases reduce $name.spice]]
}

# Return the resistances between two reduced nodes, in either order
proc resistors_between {reduced a b} {
    set found {}
    foreach resistor [dict get $reduced resistors] {
        lassign $resistor x y value
        if {($x eq $a && $y eq $b) || ($x eq $b && $y eq $a)} {
            lappend found $value
        }
    }
    return $found
}

# Return the devices of a reduced netlist whose gate is on a net
proc devices_gated_by {reduced gate} {
    lmap device [dict get $reduced devices] {
        expr {[lindex [dict get $device nodes] 1] eq $gate ? $device : [continue]}
    }
}

# Return the node of a device's diffusion terminal on the given net
proc diffusion_on {device net} {
    foreach node [lrange [dict get $device nodes] 0 2] {
        if {$node eq $net || [string match ${net}__* $node]} {
            return $node
        }
    }
    error "no diffusion of [dict get $device name] on $net"
}

case "series chain merged exactly" {
    lassign [reduce_case chain] reduced summary
    set node [diffusion_on [lindex [dict get $reduced devices] 0] A]
    expect_near [resistors_between $reduced $node A] 60.0 1e-9
}
case "parallel pair merged exactly" {
    lassign [reduce_case chain] reduced summary
    set node [diffusion_on [lindex [dict get $reduced devices] 1] B]
    expect_near [resistors_between $reduced $node B] 20.0 1e-9
}
case "a finger behind 1 megohm keeps its resistor" {
    lassign [reduce_case chain] reduced summary
    set node [diffusion_on [lindex [dict get $reduced devices] 2] C]
    expect_near [resistors_between $reduced $node C] 1e6 1e-3
}
case "fingers 9.9 ohms apart stay one group behind the equal-current resistance" {
    lassign [reduce_case spread] reduced summary
    set merged [lsearch -all -inline -glob [lmap d [dict get $reduced devices] {dict get $d nodes}] D*]
    expect_equal [llength $merged] 1
    set device [lindex [dict get $reduced devices] 0]
    expect_equal [dict get $device parameters m] 2
    set group [diffusion_on $device D]

    # Half the current in each finger averages 2 + 9.9 / 4 ohms, against 2 with both fingers shorted
    set cluster [lindex [lsearch -all -inline -not -exact [lmap r [dict get $reduced resistors] \
        {expr {[lindex $r 0] eq $group ? [lindex $r 1] : [continue]}}] D] 0]
    expect_near [resistors_between $reduced $group $cluster] 2.475 1e-9
    expect_near [resistors_between $reduced $cluster D] 2.0 1e-9
}
case "fingers 10.1 ohms apart split in two" {
    lassign [reduce_case spread] reduced summary
    set nodes {}
    foreach device [dict get $reduced devices] {
        if {[string match E* [lindex [dict get $device nodes] 0]]} {
            lappend nodes [lindex [dict get $device nodes] 0]
        }
    }
    expect_equal [llength [lsort -unique $nodes]] 2
    expect_near [resistors_between $reduced {*}$nodes] 10.1 1e-9
}
case "capacitor node at 0.99 ps eliminated and at 1.01 ps kept" {
    lassign [reduce_case thresholds] reduced summary
    expect_equal [dict get $summary kept_capacitor_nodes] 1
    set ends [lmap c [dict get $reduced capacitors] {lrange $c 0 1}]
    expect_equal [expr {{F VSS} in $ends}] 1
    expect_equal [llength [lsearch -all -glob [join $ends] H__*]] 1
    expect_equal [llength [lsearch -all -glob [join $ends] F__*]] 0
}
case "finger at 0.99 ohm shorted to its port and at 1.01 ohm kept" {
    lassign [reduce_case thresholds] reduced summary
    set devices [dict get $reduced devices]
    expect_equal [diffusion_on [lindex $devices 2] K] K
    set node [diffusion_on [lindex $devices 3] L]
    expect_near [resistors_between $reduced $node L] 1.01 1e-9
}
case "resistor carrying 0.98% dropped and 1.02% kept" {
    lassign [reduce_case drop] reduced summary
    set far [diffusion_on [lindex [devices_gated_by $reduced G2] 0] M]
    expect_equal [resistors_between $reduced $far M] {}
    set far [diffusion_on [lindex [devices_gated_by $reduced G2] 1] N]
    expect_near [resistors_between $reduced $far N] 1940.8 1e-6
}
case "weak paths dropped only while every resistance to the port rises under 1%" {
    lassign [reduce_case drift] reduced summary
    set weak [llength [lsearch -all -index 2 -real -inline [dict get $reduced resistors] 3000.0]]
    expect_equal [expr {$weak > 0 && $weak < 5}] 1
    expect_equal [expr {[lindex [dict get $summary worst_change] 0] < 0.01}] 1
}
case "two nets coupled by capacitors stay apart" {
    lassign [reduce_case apart] reduced summary
    foreach resistor [dict get $reduced resistors] {
        lassign $resistor a b
        expect_equal [lindex [split $a _] 0] [lindex [split $b _] 0]
    }
    expect_equal [llength [dict get $reduced capacitors]] 3
}
case "three fingers merge with m, mult and their mean diffusion" {
    lassign [reduce_case apart] reduced summary
    set device [lindex [dict get $reduced devices] 0]
    set parameters [dict get $device parameters]
    expect_equal [list [dict get $parameters m] [dict get $parameters mult]] {3 3}
    expect_near [dict get $parameters ad] 2.0 1e-12
    expect_near [dict get $parameters pd] 4.0 1e-12
    expect_near [dict get $parameters as] 0.5 1e-12
}
case "total capacitance kept" {
    foreach name {apart thresholds nearest} {
        lassign [reduce_case $name] reduced summary
        lassign [dict get $summary capacitance] before after
        expect_near $after $before 1e-21
    }
}
case "a fast capacitor node goes to the nearer finger in both orders" {
    foreach {net gate} {U G1 V G2} {
        lassign [reduce_case nearest] reduced summary
        set node [diffusion_on [lindex [devices_gated_by $reduced $gate] [expr {$net eq "U" ? 0 : 1}]] $net]
        set ends [lmap c [dict get $reduced capacitors] {lrange $c 0 1}]
        expect_equal [expr {[list $node VSS] in $ends || [list VSS $node] in $ends}] 1
    }
}
# Return the node voltages of resistors with the port at ground and the given currents injected
proc network_voltages {resistors port currents} {
    array unset ::reduce::adjacency
    array set ::reduce::adjacency {}
    set nodes {}
    foreach resistor $resistors {
        lassign $resistor a b value
        ::reduce::join_nodes $a $b [expr {1.0 / $value}]
        lappend nodes $a $b
    }
    set nodes [lsearch -all -inline -not -exact [lsort -unique $nodes] $port]
    return [::reduce::solve [::reduce::factor $port $nodes] $currents $port]
}

# Each group's series resistor counts its spread toward the port, so current that passes
# between two interleaved groups on one strap reads far too much drop.
lappend listed_misses "current between two interleaved groups keeps its drop within 1%"
case "current between two interleaved groups keeps its drop within 1%" {
    set full [::reduce::read_netlist [file join tests cases reduce between.spice]]
    lassign [::reduce::reduce $full] reduced summary
    set x [network_voltages [dict get $full resistors] W \
        {W__t0 0.25 W__t2 0.25 W__t4 0.25 W__t6 0.25 W__t1 -0.25 W__t3 -0.25 W__t5 -0.25 W__t7 -0.25}]
    set exact 0.0
    foreach {a b} {W__t0 W__t1 W__t2 W__t3 W__t4 W__t5 W__t6 W__t7} {
        set exact [expr {$exact + ([dict get $x $a] - [dict get $x $b]) / 4.0}]
    }

    # Each finger's 0.25 A runs through one 1.5 ohm segment to its neighbour, by hand
    expect_near $exact 0.375 1e-9
    set a [diffusion_on [lindex [devices_gated_by $reduced GA] 0] W]
    set b [diffusion_on [lindex [devices_gated_by $reduced GB] 0] W]
    set y [network_voltages [dict get $reduced resistors] W [list $a 1.0 $b -1.0]]
    set drop [expr {[dict get $y $a] - [dict get $y $b]}]
    expect_near $drop $exact [expr {0.01 * $exact}]
}

case "a missing netlist fails" {
    expect_error "reduce: no netlist at *" {::reduce::read_netlist tests/cases/reduce/absent.spice}
}
case "a value that is not a number fails" {
    expect_error "reduce: line 4 has no usable value*" {reduce_case garbled}
}
case "an element the reduction does not know fails" {
    expect_error "reduce: line 5 is not understood*" {reduce_case unknown}
}
case "a netlist cut before .ends fails" {
    expect_error "*holds no complete subcircuit" {reduce_case unended}
}
case "wiring that reaches no named node fails" {
    expect_error "reduce: the net of B__t0 has no node named for it" {reduce_case unnamed}
}

puts "reduced against full extraction"
source [file join $root reduce compare.tcl]
set compare_folder [file join $root build tests compare]
file mkdir $compare_folder

# Write a loop record whose loop gain at each frequency is the product of a two-pole loop and a factor
# The other three probes are left at zero, so that the probe's vv alone carries T as T / (1 + T).
proc write_loop_record {path factor} {
    set channel [open $path w]
    puts $channel " frequency vv vv iv iv vi vi ii ii"
    for {set k 0} {$k <= 600} {incr k} {
        set frequency [expr {1e4 * 10 ** ($k / 100.0)}]
        lassign [{*}$factor $frequency] scale shift
        set x1 [expr {$frequency / 2e5}]
        set x2 [expr {$frequency / 4e8}]
        set re [expr {1000.0 * (1.0 - $x1 * $x2) / ((1.0 + $x1 * $x1) * (1.0 + $x2 * $x2))}]
        set im [expr {-1000.0 * ($x1 + $x2) / ((1.0 + $x1 * $x1) * (1.0 + $x2 * $x2))}]
        set angle [expr {$shift * acos(-1) / 180.0}]
        set tr [expr {$scale * ($re * cos($angle) - $im * sin($angle))}]
        set ti [expr {$scale * ($re * sin($angle) + $im * cos($angle))}]
        set dr [expr {1.0 + $tr}]
        set size [expr {$dr * $dr + $ti * $ti}]
        puts $channel [format "%.10e %.10e %.10e 0 0 0 0 0 0" $frequency \
            [expr {($tr * $dr + $ti * $ti) / $size}] [expr {($ti * $dr - $tr * $ti) / $size}]]
    }
    close $channel
    return $path
}

proc unchanged {frequency} {
    return {1.0 0.0}
}
proc scaled {frequency} {
    return {1.05 0.0}
}
proc turned {frequency} {
    return {1.0 -2.0}
}

# Give a gain error at the band's first point, 204 MHz, its last, 295 MHz, and a larger one at 100 MHz
proc band_edges {first last frequency} {
    foreach {point factor} [list 400 1.2 431 $first 447 $last] {
        if {abs($frequency - 1e4 * 10 ** ($point / 100.0)) < 1e-6 * $frequency} {
            return [list $factor 0.0]
        }
    }
    return {1.0 0.0}
}

case "loop gain 5% high reads 0.424 dB and no phase" {
    set full [write_loop_record $compare_folder/full.txt unchanged]
    set reduced [write_loop_record $compare_folder/scaled.txt scaled]
    lassign [::compare::loop_case $full $reduced] gain phase
    expect_near $gain [expr {20.0 * log10(1.05)}] 1e-6
    expect_near $phase 0.0 1e-9
}
case "loop phase 2 degrees late reads 2 degrees and no gain" {
    set full [write_loop_record $compare_folder/full.txt unchanged]
    set reduced [write_loop_record $compare_folder/turned.txt turned]
    lassign [::compare::loop_case $full $reduced] gain phase full_margin reduced_margin
    expect_near $phase 2.0 1e-6
    expect_near $gain 0.0 1e-9
    expect_near [expr {$full_margin - $reduced_margin}] 2.0 1e-6
}
case "largest gain gap taken at either end of the band, never below it" {
    set full [write_loop_record $compare_folder/full.txt unchanged]
    set reduced [write_loop_record $compare_folder/first.txt {band_edges 1.02 1.01}]
    expect_near [lindex [::compare::loop_case $full $reduced] 0] [expr {20.0 * log10(1.02)}] 1e-6
    set reduced [write_loop_record $compare_folder/last.txt {band_edges 1.01 1.02}]
    expect_near [lindex [::compare::loop_case $full $reduced] 0] [expr {20.0 * log10(1.02)}] 1e-6
}
case "loop records of unequal length or a short line fail" {
    set full [write_loop_record $compare_folder/full.txt unchanged]
    set channel [open $compare_folder/cut.txt w]
    puts $channel [join [lrange [split [read_file $full] \n] 0 30] \n]
    close $channel
    expect_error "*has 30 points against 601*" {::compare::loop_case $full $compare_folder/cut.txt}
    set channel [open $compare_folder/short.txt w]
    puts $channel " frequency vv vv iv iv vi vi ii ii\n1e4 0.5 0 0 0 0 0 0\n"
    close $channel
    expect_error "*short.txt*" {::compare::loop_case $full $compare_folder/short.txt}
    expect_error "*absent.txt*" {::compare::loop_case $full $compare_folder/absent.txt}
}

# Write a start-up record with PHI2 high from 10 to 19 ns of each 20 ns cycle and a CM error per hold
# PHI2 falls through mid-supply at 18.95 ns, so each strobe lies at 18.45 ns into its cycle.
proc write_hold_record {path errors} {
    set channel [open $path w]
    puts $channel " time cm_error v(phi2)"
    set cycle 0
    foreach error $errors {
        set start [expr {$cycle * 20e-9}]
        foreach {offset phi} {0 0 9.9e-9 0 10e-9 1.8 18.9e-9 1.8 19e-9 0} {
            puts $channel [format "%.6e %.6e %.3f" [expr {$start + $offset}] $error $phi]
        }
        incr cycle
    }
    close $channel
    return $path
}

case "end-of-hold gap taken at the larger of two holds in both orders" {
    set full [write_hold_record $compare_folder/hold_full.txt {0.010 0.002}]
    set reduced [write_hold_record $compare_folder/hold_first.txt {0.013 0.003}]
    lassign [::compare::hold_case $full $reduced] gap at count
    expect_near $gap 0.003 1e-9
    expect_near $at 18.45e-9 1e-12
    expect_equal $count 2
    set reduced [write_hold_record $compare_folder/hold_last.txt {0.011 0.005}]
    lassign [::compare::hold_case $full $reduced] gap at
    expect_near $gap 0.003 1e-9
    expect_near $at 38.45e-9 1e-12
}
case "start-up records with unequal hold counts fail" {
    set full [write_hold_record $compare_folder/hold_full.txt {0.010 0.002}]
    set reduced [write_hold_record $compare_folder/hold_one.txt {0.010}]
    expect_error "*has 1 hold phases against 2*" {::compare::hold_case $full $reduced}
}

finish
