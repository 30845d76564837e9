* Reduction case: two nets coupled by capacitors only, and three fingers that merge
.subckt apart Q S G VSS
X0 Q__t0 G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=0.5 ps=1 w=1 l=0.5
X1 VSS G Q__t0 VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=1 as=2 ps=4 w=1 l=0.5
X2 Q__t0 G VSS VSS sky130_fd_pr__nfet_01v8 ad=3 pd=6 as=0.5 ps=1 w=1 l=0.5
X3 S__t0 G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
R0 Q Q__t0 50
R1 Q Q__n1 2000
R2 S S__t0 50
R3 S S__n1 2000
C0 Q__n1 S__n1 2e-15
C1 Q__t0 S__t0 1e-15
C2 Q VSS 3e-15
.ends apart
