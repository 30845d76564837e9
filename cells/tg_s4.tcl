# Flip switch S4, lvt transmission gate
set primitive transmission_gate
set params {
    n_w 10
    n_l 0.15
    n_fingers 8
    p_w 10
    p_l 0.35
    p_fingers 16
}
