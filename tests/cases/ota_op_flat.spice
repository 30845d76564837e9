* Flat OTA as an extraction writes it, renumbered, with the schematic's net names kept
* The reference stacks are X7, X12 and X6 on N1 and N2, and X9 and X15 on P1. X2 names its drain
* and source the other way, and X4 and X6 sit on rc pieces of TAIL and N2.
.subckt ota INP INN OUTP OUTN CMSP CMSN CMFB VCM PHI1 PHI2 IBIAS VDD VSS
X0 TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X1 FP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X2 TAIL INN FN VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X3 FN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X4 FP INP TAIL__label4xt0 VSS sky130_fd_pr__nfet_01v8_lvt
+ ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X6 N2__label1xt3 VCN0 VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
X7 VCN0 VCN0 N1 VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
X8 XP CMFB VSS VSS sky130_fd_pr__nfet_01v8 ad=1.479 pd=10.78 as=1.479 ps=10.78 w=5.1 l=1
X9 VCP0 VCP0 P1 VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.3
X10 OUTN VCN0 XP VSS sky130_fd_pr__nfet_01v8 ad=5.684 pd=39.78 as=2.842 ps=19.89 w=19.6 l=0.3
X11 FP VBP VDD VDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X12 N1 VCN0 N2 VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
X13 OUTP VCP0 FP VDD sky130_fd_pr__pfet_01v8 ad=5.684 pd=39.78 as=2.842 ps=19.89 w=19.6 l=0.3
X14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X15 P1 VCP0 VDD VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.3
X16 NNS VBP VDD VDD sky130_fd_pr__pfet_01v8 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=0.5
X17 VCN0 VCP0 NNS VDD sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=0.3
X18 RPA PHI2 VCM VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X19 CMSP CMFB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
R0 N2 N2__label1xt3 12.5
R1 TAIL TAIL__label4xt0 3.1
C0 N1 VSS 1.2e-15
.ends
