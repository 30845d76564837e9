* Flat OTA as an extraction writes it, renumbered, with the schematic's net names kept
* XVP_S is split into X3 and X8, and XUP_S into X10 to X17. X8, X12 and X15 name their drain and
* source the other way, and X8 and X16 sit on rc pieces of VP_T and UP_T.
.subckt ota INP INN OUTP OUTN CMSP CMSN CMFB VCM PHI1 PHI2 IBIAS VDD VSS
X0 OUTP VCP0 FP VDD sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=0.3
X1 OUTN VCN0 XP VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=0.3
X2 VP_A VREFP VP_T VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.3
X3 VP_B FP VP_T VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.3
X4 VN_B FN VN_T VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.3
X5 UP_D VREFN UP_T VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.3
X6 GNN XN UN_T VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.3
X7 VP_T IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.856 pd=13.38 as=1.856 ps=13.38 w=6.4 l=0.5
X8 VP_T__label2xt1 FP VP_B VSS sky130_fd_pr__nfet_01v8
+ ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.3
X9 UP_T VBP VDD VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X10 GNP XP UP_T VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.3
X11 GNP XP UP_T VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.3
X12 UP_T XP GNP VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.3
X13 GNP XP UP_T VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.3
X14 GNP XP UP_T VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.3
X15 UP_T XP GNP VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.3
X16 GNP XP UP_T__label3xt0 VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.3
X17 GNP XP UP_T VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.3
R0 VP_T VP_T__label2xt1 4.2
R1 UP_T UP_T__label3xt0 2.7
C0 GNP VSS 3.1e-15
.ends
