# Folding-source mirror
set primitive cascode_mirror
set params {
    device pfet_01v8
    w 10
    l 0.5
    unit_fingers 2
    ratio 8
    outputs 2
}
