# OTA sink mirror
set primitive cascode_mirror
set params {
    device nfet_01v8
    w 5.1
    l 1
    unit_fingers 2
    cascode_w 19.6
    cascode_l 0.3
    ratio 12
    outputs 2
    cascode_gates split
    inner_ports 1
    inner_stripes shared
    inner_width 1.0
    mirror_gates split
}
