* Small OTA with both boosters' input devices and their neighbours
* XVP_S and XUP_S are the inputs. XVP_R and XUP_R share their sources, XVN_S and XUN_S are the
* other sides' inputs, and XFOLD.XC and XSC take FP and XP at their sources.
.subckt fold_small D S G B
XC D G S B sky130_fd_pr__pfet_01v8 w=20 l=0.3
.ends fold_small

.subckt ota INP INN OUTP OUTN CMSP CMSN CMFB VCM PHI1 PHI2 IBIAS VDD VSS
XFOLD OUTP FP VCP0 VDD fold_small
XSC OUTN VCN0 XP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.3
XVP_T VP_T IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 m=7 mult=7
XVP_R VP_A VREFP VP_T VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 m=2 mult=2
XVP_S VP_B FP VP_T VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 m=2 mult=2
XVN_S VN_B FN VN_T VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 m=2 mult=2
XUP_T UP_T VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=4 mult=4
XUP_R UP_D VREFN UP_T VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 m=8 mult=8
XUP_S GNP XP UP_T VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 m=8 mult=8
XUN_S GNN XN UN_T VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 m=8 mult=8
.ends ota
