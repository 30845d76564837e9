# Smaller bootstrapped switch, 2 x 5/0.15 with a 0.38 pF Cb
set primitive bootstrap_switch
set params {
    switch_w 5
    switch_fingers 2
    cap_unit 9.5
    cb_units 2
    rail_units 1
}
