# Cross-coupled pfet pair
set primitive diff_pair
set params {
    device pfet_01v8
    w 3
    l 0.5
    fingers 8
    unit_fingers 2
    pattern cross
}
