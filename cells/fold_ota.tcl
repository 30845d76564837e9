# OTA folding-source mirror
set primitive cascode_mirror
set params {
    device pfet_01v8
    w 10
    l 0.5
    unit_fingers 2
    cascode_device pfet_01v8
    cascode_w 19.6
    cascode_l 0.3
    ratio 22
    outputs 2
    cascode_gates split
    inner_ports 1
    inner_stripes shared
    inner_width 1.0
}
