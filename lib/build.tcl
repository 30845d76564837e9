# Cell build driver

# Build one primitive cell: subcircuit, .mag and GDS from one dictionary
proc ::rechold::build {primitive cell params {outdir build}} {
    variable magdir
    variable device_cache
    set plan [::rechold::${primitive}::plan $cell $params]
    set magdir [file normalize [file join $outdir mag $cell]]
    set gdsdir [file normalize [file join $outdir gds]]
    file delete -force $magdir
    file mkdir $magdir $gdsdir
    write_subckt $plan [file join $outdir spice $cell.spice]
    set device_cache {}

    puts "rechold: drawing $cell ($primitive)"
    drc off
    units internal
    snap internal
    load $cell -silent
    cellname filepath $cell $magdir
    if {[info commands ::rechold::${primitive}::draw] ne ""} {
        set outline [::rechold::${primitive}::draw $plan]
    } else {
        set outline [draw_plan $plan]
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "rechold: %s is %.2f um by %.2f um, %d devices" $cell \
        [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}] [device_count $plan]]
    writeall force
    gds write [file join $gdsdir $cell.gds]
    return $plan
}
