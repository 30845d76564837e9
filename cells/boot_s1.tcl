# Input switch S1, bootstrapped, 4 x 10/0.15 with a 0.9 pF Cb
set primitive bootstrap_switch
set params {
    switch_w 10
    switch_fingers 4
    cb_unit 15
    cb_units 1
}
