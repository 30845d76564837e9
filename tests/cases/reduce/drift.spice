* Reduction case: five weak paths from one finger, each under 1% alone
.subckt drift P G0 G1 G2 G3 G4 G5 VSS
X0 P__t0 G0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 P__t1 G1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 P__t2 G2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 P__t3 G3 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X4 P__t4 G4 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X5 P__t5 G5 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
R0 P P__t0 10
R1 P P__t1 10
R2 P P__t2 10
R3 P P__t3 10
R4 P P__t4 10
R5 P P__t5 10
R6 P__t0 P__t1 3000
R7 P__t0 P__t2 3000
R8 P__t0 P__t3 3000
R9 P__t0 P__t4 3000
R10 P__t0 P__t5 3000
.ends drift
