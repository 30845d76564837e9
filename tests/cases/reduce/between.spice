* Reduction case: two interleaved groups on one strap, current passing between them and not to the port
.subckt between W GA GB VSS
X0 W__t0 GA VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 W__t1 GB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 W__t2 GA VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 W__t3 GB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X4 W__t4 GA VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X5 W__t5 GB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X6 W__t6 GA VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X7 W__t7 GB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
R0 W W__t0 1
R1 W__t0 W__t1 1.5
R2 W__t1 W__t2 1.5
R3 W__t2 W__t3 1.5
R4 W__t3 W__t4 1.5
R5 W__t4 W__t5 1.5
R6 W__t5 W__t6 1.5
R7 W__t6 W__t7 1.5
.ends between
