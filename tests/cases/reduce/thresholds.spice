* Reduction case: capacitor nodes just under and over 1 ps, fingers just under and over 1 ohm
.subckt thresholds F H K L G VSS
X0 F__t0 G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 H__t0 G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 K__t0 G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 L__t0 G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
R0 F F__t0 5
R1 F F__n1 1000
C0 F__n1 VSS 0.99e-15
R2 H H__t0 5
R3 H H__n1 1000
C1 H__n1 VSS 1.01e-15
R4 K K__t0 0.99
R5 L L__t0 1.01
.ends thresholds
