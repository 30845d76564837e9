# Folding-source mirror
set primitive cascode_mirror
set params {
    device pfet_01v8
    w 20
    l 0.5
    unit_fingers 2
    ratio 11
    outputs 2
}
