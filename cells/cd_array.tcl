# Output capacitor, two halves joined anti-parallel one level up
set primitive cap_array
set params {
    w 10.9
    l 10.9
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
