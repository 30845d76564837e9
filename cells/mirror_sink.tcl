# Bottom sink mirror
set primitive cascode_mirror
set params {
    device nfet_01v8
    w 5
    l 0.5
    unit_fingers 2
    ratio 2
    outputs 2
}
