# Output capacitor, two halves joined anti-parallel one level up
set primitive cap_array
set params {
    w 13.5
    l 13.5
    rows 4
    columns 4
    groups {A 2 B 2}
    map {
        DDDD
        DABD
        DBAD
        DDDD
    }
    shield met1
}
