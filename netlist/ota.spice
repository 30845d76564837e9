* Gain-boosted folded-cascode OTA

* The input pair and both cascode mirrors come from the library's cells pair_ota,
* fold_ota and sink_ota, whose subcircuits make writes to build/spice.
* A device of several fingers carries each finger's share of the diffusion that the
* cell ota draws, where neighbouring fingers share a stripe.
.subckt ota INP INN OUTP OUTN CMSP CMSN CMFB VCM PHI1 PHI2 IBIAS VDD VSS

* Reference current and tail
XB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
XB1 NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB1S NTS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XB1C NT VCP0 NTS VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.4 ad=1.477 as=1.477 pd=10.48 ps=10.48 m=53 mult=53

* Input pair
XPAIR FP FN INP INN TAIL VSS pair_ota

* Folding sources with the VBP replica as their input branch
XFOLD VBP OUTN OUTP VREFP FP FN VCP0 GPP GPN VDD VDD fold_ota
XRI VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=9.1 l=0.5 ad=1.319 as=2.639 pd=9.39 ps=18.78 m=2 mult=2

* Sinks with the VBN replica as their input branch
XSINK VBN CMFB OUTN OUTP VREFN XP XN VCN0 GNP GNN VSS VSS sink_ota
XQS VQS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.5 ad=1.595 as=3.19 pd=11.29 ps=22.58 m=2 mult=2
XQC VBN VCP0 VQS VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=2.9 as=4.35 pd=20.29 ps=30.43 m=4 mult=4

* Cascode gate references
* Each is a stack of short devices with one gate, so that its threshold matches
* the cascodes' own and VREFN and VREFP follow the sinks' and sources' Vdsat.
XN0 VCN0 VCN0 N1 VSS sky130_fd_pr__nfet_01v8 w=5.1 l=0.3 ad=1.479 as=1.479 pd=10.78 ps=10.78
XN1 N1 VCN0 N2 VSS sky130_fd_pr__nfet_01v8 w=5.1 l=0.3 ad=1.479 as=1.479 pd=10.78 ps=10.78
XN2 N2 VCN0 N3 VSS sky130_fd_pr__nfet_01v8 w=5.1 l=0.3 ad=1.479 as=1.479 pd=10.78 ps=10.78
XN3 N3 VCN0 N4 VSS sky130_fd_pr__nfet_01v8 w=5.1 l=0.3 ad=1.479 as=1.479 pd=10.78 ps=10.78
XN4 N4 VCN0 N5 VSS sky130_fd_pr__nfet_01v8 w=5.1 l=0.3 ad=1.479 as=1.479 pd=10.78 ps=10.78
XN5 N5 VCN0 N6 VSS sky130_fd_pr__nfet_01v8 w=5.1 l=0.3 ad=1.479 as=1.479 pd=10.78 ps=10.78
XN6 N6 VCN0 N7 VSS sky130_fd_pr__nfet_01v8 w=5.1 l=0.3 ad=1.479 as=1.479 pd=10.78 ps=10.78
XN7 N7 VCN0 N8 VSS sky130_fd_pr__nfet_01v8 w=5.1 l=0.3 ad=1.479 as=1.479 pd=10.78 ps=10.78
XN8 N8 VCN0 N9 VSS sky130_fd_pr__nfet_01v8 w=5.1 l=0.3 ad=1.479 as=1.479 pd=10.78 ps=10.78
XN9 N9 VCN0 VSS VSS sky130_fd_pr__nfet_01v8 w=5.1 l=0.3 ad=1.479 as=1.479 pd=10.78 ps=10.78
XNS NNS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XNC VCN0 VCP0 NNS VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP0 VCP0 VCP0 P1 VDD sky130_fd_pr__pfet_01v8 w=9.4 l=0.3 ad=2.726 as=2.726 pd=19.38 ps=19.38
XP1 P1 VCP0 P2 VDD sky130_fd_pr__pfet_01v8 w=9.4 l=0.3 ad=2.726 as=2.726 pd=19.38 ps=19.38
XP2 P2 VCP0 P3 VDD sky130_fd_pr__pfet_01v8 w=9.4 l=0.3 ad=2.726 as=2.726 pd=19.38 ps=19.38
XP3 P3 VCP0 P4 VDD sky130_fd_pr__pfet_01v8 w=9.4 l=0.3 ad=2.726 as=2.726 pd=19.38 ps=19.38
XP4 P4 VCP0 P5 VDD sky130_fd_pr__pfet_01v8 w=9.4 l=0.3 ad=2.726 as=2.726 pd=19.38 ps=19.38
XP5 P5 VCP0 P6 VDD sky130_fd_pr__pfet_01v8 w=9.4 l=0.3 ad=2.726 as=2.726 pd=19.38 ps=19.38
XP6 P6 VCP0 P7 VDD sky130_fd_pr__pfet_01v8 w=9.4 l=0.3 ad=2.726 as=2.726 pd=19.38 ps=19.38
XP7 P7 VCP0 VDD VDD sky130_fd_pr__pfet_01v8 w=9.4 l=0.3 ad=2.726 as=2.726 pd=19.38 ps=19.38
XPI VCP0 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38

* Booster for the nfet cascode under OUTN
XUP_T UP_T VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=2.175 pd=10.29 ps=15.43 m=4 mult=4
XUP_R UP_D VREFN UP_T VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
XUP_S GNP XP UP_T VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
XUP_D UP_D UP_D VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XUP_M GNP UP_D VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XUP_K VDD VCN0 GNP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Booster for the nfet cascode under OUTP
XUN_T UN_T VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=2.175 pd=10.29 ps=15.43 m=4 mult=4
XUN_R UN_D VREFN UN_T VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
XUN_S GNN XN UN_T VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
XUN_D UN_D UN_D VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XUN_M GNN UN_D VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XUN_K VDD VCN0 GNN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Booster for the pfet cascode over OUTN
XVP_T VP_T IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 ad=1.061 as=1.061 pd=7.646 ps=7.646 m=7 mult=7
XVP_R VP_A VREFP VP_T VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
XVP_S VP_B FP VP_T VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
XVP_A VP_A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 ad=2.538 as=5.075 pd=17.79 ps=35.58 m=2 mult=2
XVP_B VP_B VBP VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 ad=2.538 as=5.075 pd=17.79 ps=35.58 m=2 mult=2
XVP_C VP_D VCP0 VP_A VDD sky130_fd_pr__pfet_01v8 w=19.6 l=0.3 ad=5.684 as=5.684 pd=39.78 ps=39.78
XVP_E GPP VCP0 VP_B VDD sky130_fd_pr__pfet_01v8 w=19.6 l=0.3 ad=5.684 as=5.684 pd=39.78 ps=39.78
XVP_D VP_D VP_D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XVP_M GPP VP_D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XVP_K VSS VCP0 GPP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Booster for the pfet cascode over OUTP
XVN_T VN_T IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 ad=1.061 as=1.061 pd=7.646 ps=7.646 m=7 mult=7
XVN_R VN_A VREFP VN_T VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
XVN_S VN_B FN VN_T VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
XVN_A VN_A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 ad=2.538 as=5.075 pd=17.79 ps=35.58 m=2 mult=2
XVN_B VN_B VBP VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 ad=2.538 as=5.075 pd=17.79 ps=35.58 m=2 mult=2
XVN_C VN_D VCP0 VN_A VDD sky130_fd_pr__pfet_01v8 w=19.6 l=0.3 ad=5.684 as=5.684 pd=39.78 ps=39.78
XVN_E GPN VCP0 VN_B VDD sky130_fd_pr__pfet_01v8 w=19.6 l=0.3 ad=5.684 as=5.684 pd=39.78 ps=39.78
XVN_D VN_D VN_D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XVN_M GPN VN_D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XVN_K VSS VCP0 GPN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Common-mode sense and refresh
XCCP CMSP CMFB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCN CMSN CMFB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRP RPA RPB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRN RNA RNB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XW1 RPA PHI2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW2 RPB PHI2 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW3 RPA PHI1 CMSP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW4 RPB PHI1 CMFB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW5 RNA PHI2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW6 RNB PHI2 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW7 RNA PHI1 CMSN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW8 RNB PHI1 CMFB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota
