OTA full-scale settling in the hold network

* The OTA in the flip-around network of both sides with the loop bench's kit switches, Cs,
* Cd, loads and plate parasitics, clocked as in ota_startup. The CMFB servo sets the
* operating point and a bench switch opens it at 1 ns, before the first edge. Each input
* holds one end of the range, 0.9 V plus or minus 0.4 V, through the sample phase, which
* starts from the reset state. PHI1E opens S2, PHI1 opens S1 and S3 150 ps later, PHI2
* closes S4 200 ps after that, and the hold lasts 100 ns. The run is made once for each
* polarity.
* Each side's S1 has two replicas on the same gate, one with its far end 10 mV above the
* input and one 10 mV below, so the difference of their currents over 20 mV is S1's
* conductance with the clock feedthrough cancelled.
.param polarity=1 edge=2n hold=100n

.subckt clock_stage a y vdd
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1 m a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
XN2 y m 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
.ends

.subckt s1_gate a b on off vdd
XN a on b 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6
XP a off b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12 mult=12
.ends

Xdut sp sn outp outn outp outn cmfb vcm phi1 phi2 ibias vdd 0 ota
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Ibias vdd ibias 20u
Vinp inp 0 {0.9 + 0.4 * polarity}
Vinn inn 0 {0.9 - 0.4 * polarity}

* Clock phases from the sample phase into one long hold
Vphi1e phi1e_in 0 pwl(0 {vdd} {edge} {vdd} {edge + 100p} 0)
Vphi1 phi1_in 0 pwl(0 {vdd} {edge + 150p} {vdd} {edge + 250p} 0)
Vphi1b phi1b_in 0 pwl(0 0 {edge + 150p} 0 {edge + 250p} {vdd})
Vphi2 phi2_in 0 pwl(0 0 {edge + 350p} 0 {edge + 450p} {vdd})
Vphi2b phi2b_in 0 pwl(0 {vdd} {edge + 350p} {vdd} {edge + 450p} 0)
Xphi1e phi1e_in phi1e vdd clock_stage
Xphi1 phi1_in phi1 vdd clock_stage
Xphi1b phi1b_in phi1b vdd clock_stage
Xphi2 phi2_in phi2 vdd clock_stage
Xphi2b phi2b_in phi2b vdd clock_stage

* S1 as a transmission gate, nfet_01v8_lvt 6 x 10/0.15 and pfet_01v8_lvt 12 x 10/0.35, with its replicas
XS1p inp bp phi1 phi1b vdd s1_gate
XS1n inn bn phi1 phi1b vdd s1_gate
XRpa inp rpa phi1 phi1b vdd s1_gate
XRpb inp rpb phi1 phi1b vdd s1_gate
XRna inn rna phi1 phi1b vdd s1_gate
XRnb inn rnb phi1 phi1b vdd s1_gate
Vrpa rpa rpa_source 0
Vrpb rpb rpb_source 0
Vrna rna rna_source 0
Vrnb rnb rnb_source 0
Brpa rpa_source 0 v = v(inp) + 0.01
Brpb rpb_source 0 v = v(inp) - 0.01
Brna rna_source 0 v = v(inn) + 0.01
Brnb rnb_source 0 v = v(inn) - 0.01

* S4, nfet_01v8_lvt 8 x 10/0.15 and pfet_01v8_lvt 16 x 10/0.35
XS4np outp phi2 bp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
XS4pp outp phi2b bp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16
XS4nn outn phi2 bn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
XS4pn outn phi2b bn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16

* Cs of 3 pF, four 19.175 um units a side, top plate on the summing node
XCsp sn bp sky130_fd_pr__cap_mim_m3_1 w=19.175 l=19.175 m=4 mult=4
XCsn sp bn sky130_fd_pr__cap_mim_m3_1 w=19.175 l=19.175 m=4 mult=4
Cbp bp 0 60f
Cbn bn 0 60f

* Summing-node parasitics and S2, nfet_01v8_lvt 6 x 10/0.15
Csp sp 0 83f
Csn sn 0 83f
XS2p sp phi1e vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6
XS2n sn phi1e vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6

* S3, nfet_01v8_lvt 2 x 10/0.15 and pfet_01v8_lvt 4 x 10/0.35
XS3n outp phi1 outn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
XS3p outp phi1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4

* Loads, Cd across the outputs as the cd_array cell's two anti-parallel halves, and 1 pF each
XCda outp outn sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9 m=2 mult=2
XCdb outn outp sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9 m=2 mult=2
Clp outp 0 1p
Cln outn 0 1p

* CMFB servo, opened at 1 ns
Ecm servo 0 value={1e6*((v(outp)+v(outn))/2 - v(vcm) + v(xdut.vbn) - v(cmfb))}
Rcm servo servo_switch 1e12
Sservo servo_switch cmfb servo_on 0 servo_model
Vservo servo_on 0 pwl(0 1 1n 1 1.01n 0)
.model servo_model sw vt=0.5 vh=0.1 ron=1 roff=1e18

* Hold the error control well inside the 0.4 mV band
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear klu

.control
set wr_singlescale
set wr_vecnames

* Run the positive step
alterparam polarity=1
reset
tran 2p 103n 0 10p
let out = v(outp) - v(outn)
let gp = (i(vrpb) - i(vrpa)) / 0.02
let gn = (i(vrnb) - i(vrna)) / 0.02
wrdata settle_positive.txt out v(phi1) v(phi2) gp gn

* Run the negative step
alterparam polarity=-1
reset
tran 2p 103n 0 10p
let out = v(outp) - v(outn)
let gp = (i(vrpb) - i(vrpa)) / 0.02
let gn = (i(vrnb) - i(vrna)) / 0.02
wrdata settle_negative.txt out v(phi1) v(phi2) gp gn
.endc
.end
