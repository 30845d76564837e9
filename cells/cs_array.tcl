# Sampling capacitors of both sides, 3.0 pF each
set primitive cap_array
set params {
    w 19.175
    l 19.175
    rows 4
    columns 6
    groups {A 4 B 4}
    map {
        DDDDDD
        DABABD
        DBABAD
        DDDDDD
    }
    shield met1
}
