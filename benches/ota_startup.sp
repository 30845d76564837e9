OTA common-mode start-up from both rails, clocked in the hold network

* The OTA runs clocked at 50 MHz in the flip-around network of both sides, with a zero
* differential input. In PHI1 the Cs bottom plates sample 0.9 V, S2 holds the summing nodes
* at VCM and S3 shorts the outputs. In PHI2 S4 flips each Cs onto its output. The clock
* starts in PHI1. The outputs, CMFB and both plates of each Cr start at one rail, so that
* Cc and Cr start empty, and each run lasts 30 cycles. The post step reads the output CM
* late in each hold phase, because the switches' kicks in the gaps and the sample phase
* move it by more than the settling band.
.param start=1
.options reltol=1e-4 vntol=1e-6

* Solve with KLU, which read the same figures on the schematic at tt and ran the extracted OTA nine times faster
.options klu

.subckt clock_stage a y vdd
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
XN1 m a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
XN2 y m 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
.ends

Xdut inp inn outp outn outp outn cmfb vcm phi1 phi2 ibias vdd 0 ota
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vin in 0 0.9
Ibias vdd ibias 20u

* Clock phases, PHI1 high 0 to 9 ns and PHI2 high 10 to 19 ns of each 20 ns cycle
Vphi1 phi1_in 0 pulse({vdd} 0 8.95n 100p 100p 10.9n 20n)
Vphi1b phi1b_in 0 pulse(0 {vdd} 8.95n 100p 100p 10.9n 20n)
Vphi2 phi2_in 0 pulse(0 {vdd} 9.95n 100p 100p 8.9n 20n)
Vphi2b phi2b_in 0 pulse({vdd} 0 9.95n 100p 100p 8.9n 20n)
Xphi1 phi1_in phi1 vdd clock_stage
Xphi1b phi1b_in phi1b vdd clock_stage
Xphi2 phi2_in phi2 vdd clock_stage
Xphi2b phi2b_in phi2b vdd clock_stage

* Sampling switches onto the bottom plates, lvt nfets in place of the bootstrapped S1
XS1p in phi1 bp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6
XS1n in phi1 bn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6

* S4, nfet_01v8_lvt 8 x 10/0.15 and pfet_01v8_lvt 16 x 10/0.35
XS4np outp phi2 bp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
XS4pp outp phi2b bp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16
XS4nn outn phi2 bn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
XS4pn outn phi2b bn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16

* Cs of 3 pF, four 19.175 um units a side, top plate on the summing node
XCsp inn bp sky130_fd_pr__cap_mim_m3_1 w=19.175 l=19.175 m=4 mult=4
XCsn inp bn sky130_fd_pr__cap_mim_m3_1 w=19.175 l=19.175 m=4 mult=4
Cbp bp 0 60f
Cbn bn 0 60f

* Summing-node parasitics and S2, nfet_01v8_lvt 6 x 10/0.15
Csp inp 0 83f
Csn inn 0 83f
XS2p inp phi1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6
XS2n inn phi1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6

* S3, nfet_01v8_lvt 2 x 10/0.15 and pfet_01v8_lvt 4 x 10/0.35
XS3n outp phi1 outn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
XS3p outp phi1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4

* Loads, Cd across the outputs as the cd_array cell's two anti-parallel halves, and 1 pF each
XCda outp outn sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9 m=2 mult=2
XCdb outn outp sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9 m=2 mult=2
Clp outp 0 1p
Cln outn 0 1p

* Start at one rail with Cc and Cr empty
.ic v(outp)={start*vdd} v(outn)={start*vdd} v(cmfb)={start*vdd}
+ v(xdut.rpa)={start*vdd} v(xdut.rpb)={start*vdd} v(xdut.rna)={start*vdd} v(xdut.rnb)={start*vdd}

.control
set wr_singlescale
set wr_vecnames

* Run from the top rail
alterparam start=1
reset
tran 50p 600n 0 50p
let cm_error = (v(outp) + v(outn))/2 - v(vcm)
wrdata cm_high.txt cm_error v(phi2)

* Run from the bottom rail
alterparam start=0
reset
tran 50p 600n 0 50p
let cm_error = (v(outp) + v(outn))/2 - v(vcm)
wrdata cm_low.txt cm_error v(phi2)
.endc
.end
