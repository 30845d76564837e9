* Reduction case: a fast capacitor node between two fingers, 3 ohms from one and 5 from the other
.subckt nearest U V G1 G2 VSS
X0 U__t0 G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 U__t1 G2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 V__t0 G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 V__t1 G2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
R0 U U__t0 20
R1 U U__t1 40
R2 U__t0 U__n1 3
R3 U__n1 U__t1 5
C0 U__n1 VSS 1e-15
R4 V V__t0 20
R5 V V__t1 40
R6 V__t0 V__n1 5
R7 V__n1 V__t1 3
C1 V__n1 VSS 1e-15
.ends nearest
