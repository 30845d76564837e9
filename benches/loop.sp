Hold loop with Tian probes, differential and common mode

* The hold-phase network of one side: S4 from the OTA output to the Cs bottom plate,
* Cs to the summing node, which is the OTA input of the other sign. Cs, Cd and S4 are
* kit devices at the sizes of the sampling network's cells; S2 sits off on each summing
* node, and the plates' and routes' extracted parasitics are capacitors. 1 GH chokes with
* DC sources across each Cs set the operating point and move each output by 0 and
* plus and minus 0.4 V; the CMFB servo holds the refresh's steady state.
* Probes: Vprobe from each OTA output to its network in the differential path, and from
* each output node to the CMSP or CMSN pin in the common-mode sense path.
.param swing=0

Xdut inp inn outp outn cmsp cmsn cmfb vcm 0 vdd ibias vdd 0 ota
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Ibias vdd ibias 20u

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
XS4np yp vdd bp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=8
XS4pp yp 0 bp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=16
XS4nn yn vdd bn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=8
XS4pn yn 0 bn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=16

* Cs of 3 pF, four 19.175 um units a side, top plate on the summing node
XCsp sn bp sky130_fd_pr__cap_mim_m3_1 w=19.175 l=19.175 m=4
XCsn sp bn sky130_fd_pr__cap_mim_m3_1 w=19.175 l=19.175 m=4

* Breaks between each summing node and its OTA input, for the broken-loop check
Vbreakn sn inn 0
Vbreakp sp inp 0
Cbp bp 0 60f
Cbn bn 0 60f

* Summing-node parasitics and S2 off, nfet_01v8_lvt 6 x 10/0.15
Csp sp 0 83f
Csn sn 0 83f
XS2p sp 0 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=6
XS2n sn 0 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=6

* DC paths across each Cs
Lp bp fbn 1G
Vsp fbn sn dc {-swing}
Ln bn fbp 1G
Vsn fbp sp dc {swing}

* Loads, Cd across the outputs as the cd_array cell's two anti-parallel halves, and 1 pF each
XCda yp yn sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9 m=2
XCdb yn yp sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9 m=2
Clp yp 0 1p
Cln yn 0 1p

* CMFB servo
Ecm servo 0 value={1e6*((v(yp)+v(yn))/2 - v(vcm) + v(xdut.vbn) - v(cmfb))}
Rcm servo cmfb 1e12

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

* Break the loop at the OTA inputs, whose gates load the Cs side far less than it drives them,
* and read the same differential margin for comparison with the probe's
alter @vbreakn[acmag] = 0.5
alter @vbreakp[acmag] = -0.5
ac dec 100 1k 10g
let broken = -(v(sn) - v(sp))/(v(inn) - v(inp))
let broken_db = db(broken)
let broken_phase = 180/pi*cph(broken)
meas ac broken_crossing when broken_db=0 fall=1
meas ac broken_phase_at find broken_phase at=broken_crossing
let loop_broken_pm_deg = 180 + broken_phase_at
print loop_broken_pm_deg
alter @vbreakn[acmag] = 0
alter @vbreakp[acmag] = 0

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
.endc
.end
