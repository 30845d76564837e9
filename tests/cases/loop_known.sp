* Known fully differential loop under the Tian probe

* The differential loop gain is 1000 and the common-mode loop gain 100, each with poles at 1 MHz
* and 300 MHz. Each output line carries a probe, Vprobe from the driven output X to the feedback
* side Y and Iprobe from ground into X, and each amplifier input a second one, Vgate from the
* feedback network to the input. The amplifier's inputs load the feedback network with 4 kohm,
* so a break there needs the probe. A copy of the same loop, broken open at its outputs and
* with each output loaded by a copy of its feedback network, is run on its own afterwards.
* The sample phase sets the phase source to 3, which triples the common-mode gain to 300.

.param pi = 3.141592653589793

* Amplifier split into modes, with 4 kohm into and 1 kohm out of each line
.subckt ota inp inn xp xn phase
Rinp inp 0 4k
Rinn inn 0 4k
Edm dm 0 inp inn 0.5
Ecm cm 0 poly(2) inp 0 inn 0 0 0.5 0.5
Gdm d1 0 dm 0 2.5m
Rdm1 d1 0 1meg
Cdm1 d1 0 {1 / (2 * pi * 1e6 * 1e6)}
Edm2 d2in 0 d1 0 1
Rdm2 d2in d2 1k
Cdm2 d2 0 {1 / (2 * pi * 300e6 * 1e3)}
Gcm c1 0 poly(2) cm 0 phase 0 0 0 0 0 0.25m
Rcm1 c1 0 1meg
Ccm1 c1 0 {1 / (2 * pi * 1e6 * 1e6)}
Ecm2 c2in 0 c1 0 1
Rcm2 c2in c2 1k
Ccm2 c2 0 {1 / (2 * pi * 300e6 * 1e3)}
Ep dp 0 poly(2) c2 0 d2 0 0 1 1
En dn 0 poly(2) c2 0 d2 0 0 1 -1
Rop dp xp 1k
Ron dn xn 1k
.ends

* Feedback of one half, with the amplifier's input a beta of 0.5 that loads its output with 4 kohm
.subckt feedback y in
Rf y in 2k
Rs in 0 4k
.ends

* Closed loop with a probe in each output line and at each input
Vphase phase 0 1
Xota inp inn xp xn phase ota
Vprobep xp yp 0
Iprobep 0 xp 0
Vproben xn yn 0
Iproben 0 xn 0
Xfbp yp sp feedback
Xfbn yn sn feedback
Vgatep sp inp 0
Igatep 0 sp 0
Vgaten sn inn 0
Igaten 0 sn 0

* Loop broken open, with each output's load ending in a copy of the amplifier's input
Xopen oinp oinn oxp oxn phase ota
Xloadp oxp oloadp feedback
Xloadn oxn oloadn feedback
Rloadp oloadp 0 4k
Rloadn oloadn 0 4k
Vopenp oyp 0 0
Vopenn oyn 0 0
Xofbp oyp oinp feedback
Xofbn oyn oinn feedback

.control
set wr_singlescale
set wr_vecnames

* Inject the differential voltage
alter @vprobep[acmag] = 1
alter @vproben[acmag] = -1
ac dec 100 1k 10g
set dm_voltage = $curplot
let vv = (v(xp) - v(xn)) / 2
let iv = (i(vprobep) - i(vproben)) / 2
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0

* Inject the differential current
alter @iprobep[acmag] = 1
alter @iproben[acmag] = -1
ac dec 100 1k 10g
let vi = (v(xp) - v(xn)) / 2
let ii = (i(vprobep) - i(vproben)) / 2
let vv = {$dm_voltage}.vv
let iv = {$dm_voltage}.iv
wrdata dm_mid.txt vv iv vi ii
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0

* Inject the common-mode voltage
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
ac dec 100 1k 10g
set cm_voltage = $curplot
let vv = (v(xp) + v(xn)) / 2
let iv = (i(vprobep) + i(vproben)) / 2
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0

* Inject the common-mode current
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 100 1k 10g
let vi = (v(xp) + v(xn)) / 2
let ii = (i(vprobep) + i(vproben)) / 2
let vv = {$cm_voltage}.vv
let iv = {$cm_voltage}.iv
wrdata cm_mid.txt vv iv vi ii
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0

* Inject the differential voltage and current at the inputs
alter @vgatep[acmag] = 1
alter @vgaten[acmag] = -1
ac dec 100 1k 10g
set gate_voltage = $curplot
let vv = (v(sp) - v(sn)) / 2
let iv = (i(vgatep) - i(vgaten)) / 2
alter @vgatep[acmag] = 0
alter @vgaten[acmag] = 0
alter @igatep[acmag] = 1
alter @igaten[acmag] = -1
ac dec 100 1k 10g
let vi = (v(sp) - v(sn)) / 2
let ii = (i(vgatep) - i(vgaten)) / 2
let vv = {$gate_voltage}.vv
let iv = {$gate_voltage}.iv
wrdata dm_gate.txt vv iv vi ii
alter @igatep[acmag] = 0
alter @igaten[acmag] = 0

* Drive the opened loop in each mode and read T at its outputs
alter @vopenp[acmag] = 1
alter @vopenn[acmag] = -1
ac dec 100 1k 10g
let broken = -(v(oxp) - v(oxn)) / 2
wrdata dm_broken.txt broken
alter @vopenn[acmag] = 1
ac dec 100 1k 10g
let broken = -(v(oxp) + v(oxn)) / 2
wrdata cm_broken.txt broken
alter @vopenp[acmag] = 0
alter @vopenn[acmag] = 0

* Switch to the sample phase and inject the common-mode voltage and current
alter @vphase[dc] = 3
op
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
ac dec 100 1k 10g
set sample_voltage = $curplot
let vv = (v(xp) + v(xn)) / 2
let iv = (i(vprobep) + i(vproben)) / 2
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 100 1k 10g
let vi = (v(xp) + v(xn)) / 2
let ii = (i(vprobep) + i(vproben)) / 2
let vv = {$sample_voltage}.vv
let iv = {$sample_voltage}.iv
wrdata cm_sample.txt vv iv vi ii
.endc
.end
