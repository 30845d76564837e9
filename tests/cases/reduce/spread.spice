* Reduction case: two fingers 9.9 ohms apart on D and 10.1 ohms apart on E
.subckt spread D E G VSS
X0 D__t0 G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 D__t1 G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 E__t0 G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 E__t1 G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
R0 D D__t0 2
R1 D__t0 D__t1 9.9
R2 E E__t0 2
R3 E__t0 E__t1 10.1
.ends spread
