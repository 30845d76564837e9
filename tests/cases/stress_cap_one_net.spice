* A capacitor line with one net before its model, which the stress post step refuses
.subckt stress_case A B G VSS
XM1 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XC2 A sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends stress_case
