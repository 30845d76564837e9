OTA open-loop AC gain

* Unity DC feedback through 1 GH chokes sets the operating point and opens above
* a few hertz. The CMFB servo holds the refresh's steady state, as in ota_op.
* The load is each output's 1 pF and 1 pF across the outputs.

Xdut inp inn outp outn outp outn cmfb vcm 0 vdd ibias vdd 0 ota
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Ibias vdd ibias 20u

* Feedback and input
Lp outp inn 1G
Ln outn inp 1G
Cip inp acp 1
Cin inn acn 1
Eap acp 0 ac 0 0.5
Ean acn 0 ac 0 -0.5
Vac ac 0 dc 0 ac 1
Clp outp 0 1p
Cln outn 0 1p
Cd outp outn 1p

* CMFB servo
Ecm servo 0 value={1e6*((v(outp)+v(outn))/2 - v(vcm) + v(xdut.vbn) - v(cmfb))}
Rcm servo cmfb 1e12

.control
op
ac dec 40 10 10G
let output = v(outp) - v(outn)
let gain = db(output)
let phase = 180/pi*cph(output)
meas ac dc_gain_db find gain at=100
meas ac unity when gain=0
meas ac phase_135 when phase=-135
let ugf_mhz = unity/1e6
let second_pole_mhz = phase_135/1e6
print ugf_mhz second_pole_mhz
.endc
.end
