# N-well tap ring around a pfet
set primitive guard_ring
set params {
    type nwell
    device pfet_01v8_lvt
    w 4
    l 0.35
    ring_width 0.5
    pitch 0.5
}
