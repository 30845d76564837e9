# Summing-node route on metal2, with a clock line crossing it on metal4
set primitive shielded_route
set params {
    path {0 0 40 0 40 20}
    layer met2
    width 0.4
    spacing 0.4
    shield_width 0.5
    aggressor {20 0}
    aggressor_width 0.4
}
