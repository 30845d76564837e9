* Reduction case: a series chain, a parallel pair and a finger behind 1 megohm
.subckt chain A B C G VSS
X0 A__t0 G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 B__t0 G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 C__t0 G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
R0 A A__n1 10
R1 A__n1 A__n2 20
R2 A__n2 A__t0 30
R3 B B__n1 20
R4 B__n1 B__t0 20
R5 B B__n2 10
R6 B__n2 B__t0 30
R7 C C__t0 1e6
.ends chain
