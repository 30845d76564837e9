Loop margins with Tian probes, hold and sample phases

* The hold-phase network of one side: S4 from the OTA output to the Cs bottom plate,
* Cs to the summing node, which is the OTA input of the other sign. S1, S2, S3, S4, Cs
* and Cd are kit devices at the sizes of the sampling network's cells, S1, S2 and S3 sit
* off, and the plates' and routes' extracted parasitics are capacitors. 1 GH chokes with
* DC sources across each Cs set the operating point and move each output by 0 and
* plus and minus 0.4 V; the CMFB servo holds the refresh's steady state.
* For the sample phase the control block sets the phase sources so that S4 is off, S1,
* S2 and S3 are on, PHI1 is high and PHI2 low.
* Probes: Vprobe from each OTA output to its network and Vgate from each summing node to
* its OTA input in the differential path, and from each output node to the CMSP or CMSN
* pin in the common-mode sense path.
.param swing=0

Xdut inp inn outp outn cmsp cmsn cmfb vcm phi1 phi2 ibias vdd 0 ota
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vinput input 0 0.9
Ibias vdd ibias 20u

* Phase sources, set for the hold phase
Vphi1 phi1 0 0
Vphi2 phi2 0 {vdd}
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Vs3b s3b 0 {vdd}
Vs4 s4 0 {vdd}
Vs4b s4b 0 0

* Differential probes at the outputs
Vprobep outp yp 0
Iprobep 0 outp 0
Vproben outn yn 0
Iproben 0 outn 0

* Common-mode probes in the sense path
Vsensep yp cmsp 0
Isensep 0 yp 0
Vsensen yn cmsn 0
Isensen 0 yn 0

* S4, nfet_01v8_lvt 8 x 10/0.15 and pfet_01v8_lvt 16 x 10/0.35
XS4np yp s4 bp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS4pp yp s4b bp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=16 mult=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS4nn yn s4 bn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS4pn yn s4b bn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=16 mult=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* S3, nfet_01v8_lvt 2 x 10/0.15 and pfet_01v8_lvt 4 x 10/0.35, across the outputs
XS3n yp s3 yn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS3p yp s3b yn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Cs of 3 pF, four 19.175 um units a side, top plate on the summing node
XCsp sn bp sky130_fd_pr__cap_mim_m3_1 w=19.175 l=19.175 m=4 mult=4
XCsn sp bn sky130_fd_pr__cap_mim_m3_1 w=19.175 l=19.175 m=4 mult=4
Cbp bp 0 60f
Cbn bn 0 60f

* S1 onto each bottom plate, nfet_01v8 4 x 10/0.15 as in boot_s1, from a VCM-level input
XS1p bp s1 input 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS1n bn s1 input 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Differential probes at the OTA gates
Vgaten sn inn 0
Igaten 0 sn 0
Vgatep sp inp 0
Igatep 0 sp 0

* Summing-node parasitics and S2, nfet_01v8_lvt 6 x 10/0.15
Csp sp 0 83f
Csn sn 0 83f
XS2p sp s2 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS2n sn s2 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DC paths across each Cs
Lp bp fbn 1G
Vsp fbn sn dc {-swing}
Ln bn fbp 1G
Vsn fbp sp dc {swing}

* Loads, Cd across the outputs as the cd_array cell's two anti-parallel halves, and 1 pF each
XCda yp yn sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9 m=2 mult=2
XCdb yn yp sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9 m=2 mult=2
Clp yp 0 1p
Cln yn 0 1p

* CMFB servo
Ecm servo 0 value={1e6*((v(yp)+v(yn))/2 - v(vcm) + v(xdut.vbn) - v(cmfb))}
Rcm servo cmfb 1e12


* Keep ngspice's default solver, because KLU's operating point failed at ss_cold on one reduced extraction
.control
set wr_singlescale
set wr_vecnames

* mid output
alterparam swing=0
reset
op
alter @vprobep[acmag] = 1
alter @vproben[acmag] = -1
ac dec 100 1k 10g
set voltage_plot = $curplot
let vv = (v(outp) - v(outn)) / 2
let iv = (i(vprobep) - i(vproben)) / 2
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = -1
ac dec 100 1k 10g
let vi = (v(outp) - v(outn)) / 2
let ii = (i(vprobep) - i(vproben)) / 2
let vv = {$voltage_plot}.vv
let iv = {$voltage_plot}.iv
wrdata dm_mid.txt vv iv vi ii
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vsensep[acmag] = 1
alter @vsensen[acmag] = 1
ac dec 100 1k 10g
set voltage_plot = $curplot
let vv = (v(yp) + v(yn)) / 2
let iv = (i(vsensep) + i(vsensen)) / 2
alter @vsensep[acmag] = 0
alter @vsensen[acmag] = 0
alter @isensep[acmag] = 1
alter @isensen[acmag] = 1
ac dec 100 1k 10g
let vi = (v(yp) + v(yn)) / 2
let ii = (i(vsensep) + i(vsensen)) / 2
let vv = {$voltage_plot}.vv
let iv = {$voltage_plot}.iv
wrdata cm_mid.txt vv iv vi ii
alter @isensep[acmag] = 0
alter @isensen[acmag] = 0

* Probe the same loop at the OTA gates
alter @vgatep[acmag] = 1
alter @vgaten[acmag] = -1
ac dec 100 1k 10g
set voltage_plot = $curplot
let vv = (v(sp) - v(sn)) / 2
let iv = (i(vgatep) - i(vgaten)) / 2
alter @vgatep[acmag] = 0
alter @vgaten[acmag] = 0
alter @igatep[acmag] = 1
alter @igaten[acmag] = -1
ac dec 100 1k 10g
let vi = (v(sp) - v(sn)) / 2
let ii = (i(vgatep) - i(vgaten)) / 2
let vv = {$voltage_plot}.vv
let iv = {$voltage_plot}.iv
wrdata dm_gate.txt vv iv vi ii
alter @igatep[acmag] = 0
alter @igaten[acmag] = 0

* high output
alterparam swing=0.4
reset
op
alter @vprobep[acmag] = 1
alter @vproben[acmag] = -1
ac dec 100 1k 10g
set voltage_plot = $curplot
let vv = (v(outp) - v(outn)) / 2
let iv = (i(vprobep) - i(vproben)) / 2
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = -1
ac dec 100 1k 10g
let vi = (v(outp) - v(outn)) / 2
let ii = (i(vprobep) - i(vproben)) / 2
let vv = {$voltage_plot}.vv
let iv = {$voltage_plot}.iv
wrdata dm_high.txt vv iv vi ii
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vsensep[acmag] = 1
alter @vsensen[acmag] = 1
ac dec 100 1k 10g
set voltage_plot = $curplot
let vv = (v(yp) + v(yn)) / 2
let iv = (i(vsensep) + i(vsensen)) / 2
alter @vsensep[acmag] = 0
alter @vsensen[acmag] = 0
alter @isensep[acmag] = 1
alter @isensen[acmag] = 1
ac dec 100 1k 10g
let vi = (v(yp) + v(yn)) / 2
let ii = (i(vsensep) + i(vsensen)) / 2
let vv = {$voltage_plot}.vv
let iv = {$voltage_plot}.iv
wrdata cm_high.txt vv iv vi ii
alter @isensep[acmag] = 0
alter @isensen[acmag] = 0

* low output
alterparam swing=-0.4
reset
op
alter @vprobep[acmag] = 1
alter @vproben[acmag] = -1
ac dec 100 1k 10g
set voltage_plot = $curplot
let vv = (v(outp) - v(outn)) / 2
let iv = (i(vprobep) - i(vproben)) / 2
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = -1
ac dec 100 1k 10g
let vi = (v(outp) - v(outn)) / 2
let ii = (i(vprobep) - i(vproben)) / 2
let vv = {$voltage_plot}.vv
let iv = {$voltage_plot}.iv
wrdata dm_low.txt vv iv vi ii
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vsensep[acmag] = 1
alter @vsensen[acmag] = 1
ac dec 100 1k 10g
set voltage_plot = $curplot
let vv = (v(yp) + v(yn)) / 2
let iv = (i(vsensep) + i(vsensen)) / 2
alter @vsensep[acmag] = 0
alter @vsensen[acmag] = 0
alter @isensep[acmag] = 1
alter @isensen[acmag] = 1
ac dec 100 1k 10g
let vi = (v(yp) + v(yn)) / 2
let ii = (i(vsensep) + i(vsensen)) / 2
let vv = {$voltage_plot}.vv
let iv = {$voltage_plot}.iv
wrdata cm_low.txt vv iv vi ii
alter @isensep[acmag] = 0
alter @isensen[acmag] = 0

* sample phase, at the quiescent output
* Set the phase sources after reset, which would undo them. S1's gate sits VDD above its
* input, the most that the bootstrap lifts it.
alterparam swing=0
reset
let supply = @vdd[dc]
let boosted = supply + @vinput[dc]
alter @vphi1[dc] = supply
alter @vphi2[dc] = 0
alter @vs1[dc] = boosted
alter @vs2[dc] = supply
alter @vs3[dc] = supply
alter @vs3b[dc] = 0
alter @vs4[dc] = 0
alter @vs4b[dc] = supply
op
alter @vsensep[acmag] = 1
alter @vsensen[acmag] = 1
ac dec 100 1k 10g
set voltage_plot = $curplot
let vv = (v(yp) + v(yn)) / 2
let iv = (i(vsensep) + i(vsensen)) / 2
alter @vsensep[acmag] = 0
alter @vsensen[acmag] = 0
alter @isensep[acmag] = 1
alter @isensen[acmag] = 1
ac dec 100 1k 10g
let vi = (v(yp) + v(yn)) / 2
let ii = (i(vsensep) + i(vsensen)) / 2
let vv = {$voltage_plot}.vv
let iv = {$voltage_plot}.iv
wrdata cm_sample.txt vv iv vi ii
.endc
.end
