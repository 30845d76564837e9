# Common-mode switch S2, one lvt nfet at VCM
set primitive transmission_gate
set params {
    form nfet
    n_w 10
    n_l 0.15
    n_fingers 6
}
