# Substrate tap ring around an nfet
set primitive guard_ring
set params {
    type ptap
    device nfet_01v8
    w 2
    l 0.5
}
