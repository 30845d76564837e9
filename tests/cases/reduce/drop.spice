* Reduction case: a resistor carrying 0.98% of the current driven across it on M and 1.02% on N
.subckt drop M N G1 G2 VSS
X0 M__t0 G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 M__t1 G2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 N__t0 G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 N__t1 G2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
R0 M M__t0 10
R1 M__t0 M__t1 10
R2 M M__t1 2020.8
R3 N N__t0 10
R4 N__t0 N__t1 10
R5 N N__t1 1940.8
.ends drop
