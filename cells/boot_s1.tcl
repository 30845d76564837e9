# Input switch S1, bootstrapped, 8 x 5.1/0.15 with a 0.93 pF Cb
set primitive bootstrap_switch
set params {
    switch_w 5.1
    switch_fingers 8
    cap_unit 10.6
    cb_units 4
    rail_units 2
}
