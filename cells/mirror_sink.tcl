# Bottom sink mirror
set primitive cascode_mirror
set params {
    device nfet_01v8
    w 10
    l 1
    unit_fingers 2
    cascode_w 15
    cascode_l 0.5
    ratio 6
    outputs 2
}
