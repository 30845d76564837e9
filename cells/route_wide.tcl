# Wide route on metal3, with a line crossing it on metal5
set primitive shielded_route
set params {
    path {0 0 0 30 -25 30}
    layer met3
    width 0.8
    spacing 0.6
    shield_width 0.5
    aggressor {0 15}
    aggressor_width 1.6
}
