# Smaller bootstrapped switch, 2 x 5/0.15 with a 0.4 pF Cb
set primitive bootstrap_switch
set params {
    switch_w 5
    switch_fingers 2
    cb_unit 10
    cb_units 1
}
