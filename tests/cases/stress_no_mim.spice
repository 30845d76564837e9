* Two devices and no capacitor, which the stress post step refuses
.subckt stress_case A B G VSS
XM1 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 B B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends stress_case
