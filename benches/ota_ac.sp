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

* Current probes, off for the gain run
Ifold 0 xdut.fp dc 0 ac 0
Iboost 0 xdut.gpp dc 0 ac 0
Iboostn 0 xdut.gnp dc 0 ac 0

* CMFB servo
Ecm servo 0 value={1e6*((v(outp)+v(outn))/2 - v(vcm) + v(xdut.vbn) - v(cmfb))}
Rcm servo cmfb 1e12


* Keep ngspice's default solver, because KLU's operating point failed at ss_cold on one reduced extraction
.control
* Write the operating point's device table, from which the post step takes the boosters' input gm
op
show m : gm > gm.txt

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

* Read the folding node's pole from its admittance at 5 GHz, where the booster no longer acts
alter vac acmag = 0
alter ifold acmag = 1
ac lin 1 5e9 5e9
let admittance = 1/v(xdut.fp)
let folding_pole_mhz = 5e3*real(admittance)/imag(admittance)
print folding_pole_mhz
alter ifold acmag = 0

* Write each booster's output capacitance for the post step, which divides the booster's input gm by it.
* Read it at 5 GHz, where the booster's own loop no longer lowers the node's impedance.
alter iboost acmag = 1
ac lin 1 5e9 5e9
let load = imag(1/v(xdut.gpp))/(2*pi*5e9)
echo "load_p $&load" > loads.txt
alter iboost acmag = 0
alter iboostn acmag = 1
ac lin 1 5e9 5e9
let load = imag(1/v(xdut.gnp))/(2*pi*5e9)
echo "load_n $&load" >> loads.txt
.endc
.end
