# Small two-group capacitor array
set primitive cap_array
set params {
    w 5
    l 5
    rows 4
    columns 4
    groups {A 2 B 2}
    map {
        DDDD
        DABD
        DBAD
        DDDD
    }
}
