# Summing-node route without its shields, for comparison
set primitive shielded_route
set params {
    path {0 0 40 0 40 20}
    layer met2
    width 0.4
    shielded 0
    aggressor {20 0}
    aggressor_width 0.4
}
