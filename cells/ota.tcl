# Gain-boosted folded-cascode OTA

# Read a library cell's primitive and parameters from its own script
proc library_cell {name} {
    source [file join cells $name.tcl]
    return [dict create primitive $primitive params $params]
}

# Build the stack of one reference, each device one finger in series from the top
proc reference_stack {w top inner bottom} {
    set entries {}
    set nets [concat [list $top] $inner [list $bottom]]
    for {set i 0} {$i < [llength $nets] - 1} {incr i} {
        lappend entries [list $w $top [lindex $nets $i+1] [lindex $nets $i] 1]
    }
    return $entries
}

set primitive assembly
set params [dict create ports {INP INN OUTP OUTN CMSP CMSN CMFB VCM PHI1 PHI2 IBIAS VDD VSS} \
    outputs {OUTP OUTN} strapped {OUTP OUTN FP FN} centre {sink pair fold} \
    bus_widths {VDD 1.2 VSS 1.2 OUTP 2.0 OUTN 2.0 FP 2.0 FN 2.0}]

# Input pair, sources and sinks from the library
dict set params parts pair [dict merge [library_cell pair_ota] \
    {nets {DA FP DB FN GA INP GB INN S TAIL B VSS}}]
dict set params parts fold [dict merge [library_cell fold_ota] \
    {nets {IN VBP OUT1 OUTN OUT2 OUTP X0 VREFP X1 FP X2 FN CASC0 VCP0 CASC1 GPP CASC2 GPN S VDD B VDD}}]
dict set params parts sink [dict merge [library_cell sink_ota] \
    {nets {IN VBN G CMFB OUT1 OUTN OUT2 OUTP X0 VREFN X1 XP X2 XN CASC0 VCN0 CASC1 GNP CASC2 GNN S VSS B VSS}}]

# Boosters of the nfet cascodes, a pfet pair on its tail and an nfet mirror load
foreach side {P N} {
    set d U${side}_D
    set t U${side}_T
    set g GN$side
    set x X$side
    dict set params parts u[string tolower $side]_pair [dict create primitive diff_pair \
        params {device pfet_01v8 w 10 l 0.3 fingers 8 rail_width 1.0} \
        nets [list DA $d DB $g GA VREFN GB $x S $t B VDD] rails {VDD 2.5} \
        rows [list [list pfet_01v8 0.5 [list [list 10 VBP VDD $t 4]]]]]
    dict set params parts u[string tolower $side]_load [dict create bulk VSS guard ptap rails {VSS 2.5} rows [list \
        [list nfet_01v8 0.5 [list [list 4 $d VSS $d 1 2] [list 4 $d VSS $g 1 4] [list 4 $d VSS $d 1 2]]] \
        [list nfet_01v8_lvt 0.5 [list [list 1 VCN0 $g VDD 1]]]]]
}

# Boosters of the pfet cascodes, an nfet pair on its tail with its mirror load, and cascoded pfet sources
foreach side {P N} {
    set a V${side}_A
    set b V${side}_B
    set d V${side}_D
    set t V${side}_T
    set g GP$side
    set f F$side
    dict set params parts v[string tolower $side]_pair [dict create primitive diff_pair \
        params {device nfet_01v8 w 10 l 0.3 fingers 2 rail_width 1.0} \
        nets [list DA $a DB $b GA VREFP GB $f S $t B VSS] rails {VSS 2.5} \
        rows [list [list nfet_01v8 0.5 [list [list 6.4 IBIAS VSS $t 7]]] \
            [list nfet_01v8 0.5 [list [list 2 $d VSS $d 1] [list 2 $d VSS $g 1 2] [list 2 $d VSS $d 1]]]]]
    dict set params parts v[string tolower $side]_source [dict create bulk VDD guard nwell rails {VDD 2.5} rows [list \
        [list pfet_01v8 0.5 [list [list 17.5 VBP VDD $a 2] [list 17.5 VBP VDD $b 2]]] \
        [list pfet_01v8 0.3 [list [list 19.6 VCP0 $a $d 1] [list 19.6 VCP0 $b $g 1]]] \
        [list pfet_01v8_lvt 0.5 [list [list 1 VCP0 $g VSS 1]]]]]
}

# Bias, tail and the replicas that set VBP, VBN and the cascode gates
dict set params parts bias_n [dict create bulk VSS guard ptap rails {VSS 2.5} rows {
    {nfet_01v8 0.5 {{6.4 IBIAS VSS IBIAS 1} {6.4 IBIAS VSS VCP0 1}}}
    {nfet_01v8 0.5 {{9.1 IBIAS VSS VBP 2}}}
}]
dict set params parts tail [dict create bulk VSS guard ptap rails {VSS 2.5} rows {
    {nfet_01v8 0.4 {{10 NT VSS NT 1} {10 NT VSS TAIL 53}}}
}]
dict set params parts bias_p [dict create bulk VDD guard nwell rails {VDD 2.5} rows {
    {pfet_01v8 0.5 {{7 VBP VDD NTS 1} {7 VBP VDD NNS 1}}}
    {pfet_01v8 0.5 {{11 VBP VDD VQS 2}}}
    {pfet_01v8 0.3 {{20 VCP0 NTS NT 1} {20 VCP0 NNS VCN0 1} {20 VCP0 VQS VBN 4}}}
}]
dict set params parts stack_n [dict create bulk VSS guard ptap rails {VSS 2.5} rows [list \
    [list nfet_01v8 0.3 [reference_stack 5.1 VCN0 {N1 N2 N3 N4 N5 N6 N7 N8 N9} VSS]]]]
dict set params parts stack_p [dict create bulk VDD guard nwell rails {VDD 2.5} rows [list \
    [list pfet_01v8 0.3 [reference_stack 9.4 VCP0 {P1 P2 P3 P4 P5 P6 P7} VDD]]]]

# Common-mode sense and refresh switches, each A, B and its clock
dict set params parts cmfb_switch [dict create params {n_w 1 n_l 0.15 n_fingers 1} per_row 4 switches {
    {VCM RPA PHI2} {VBN RPB PHI2} {CMSP RPA PHI1} {CMFB RPB PHI1}
    {VCM RNA PHI2} {VBN RNB PHI2} {CMSN RNA PHI1} {CMFB RNB PHI1}
}]

# Common-mode sense and refresh capacitors, top plate first
dict set params arrays [list [dict create cell cmfb_caps \
    params {w 10 l 10 rows 2 columns 2 ring 0 shield none groups {A 1 B 1 C 1 E 1} map {AB CE}} \
    nets {TOPA CMSP BOTA CMFB TOPB CMSN BOTB CMFB TOPC RPA BOTC RPB TOPE RNA BOTE RNB}]]

dict set params tiers {
    {stack_n cmfb_switch up_pair up_load sink un_load un_pair}
    {bias_n tail pair}
    {bias_p stack_p vp_source vp_pair fold vn_pair vn_source}
}
