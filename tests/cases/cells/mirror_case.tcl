# Mirror case for the post step
set primitive cascode_mirror
set params {
    device nfet_01v8
    w 1
    l 0.5
    ratio 8
    outputs 2
}
