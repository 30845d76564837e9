OTA operating point, saturation margins, CM error and noise factor

* The OTA sits in the hold phase with unity DC feedback through 1 GH chokes and the
* CMFB servo holding V(out CM) - V(CMFB) = V(VCM) - V(VBN), the refresh's own steady
* state. DC sources in the chokes move each output by 0 and plus and minus 0.4 V.
.param swing=0

Xdut inp inn outp outn outp outn cmfb vcm 0 vdd ibias vdd 0 ota
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Ibias vdd ibias 20u

* Feedback and input
Lp outp fbn 1G
Vsp fbn inn dc {-swing}
Ln outn fbp 1G
Vsn fbp inp dc {swing}
Cip inp acp 1
Cin inn acn 1
Eap acp 0 ac 0 0.5
Ean acn 0 ac 0 -0.5
Vac ac 0 dc 0 ac 1
Clp outp 0 1p
Cln outn 0 1p

* CMFB servo, high gain because the switch junctions' gmin is as large as its path
Ecm servo 0 value={1e6*((v(outp)+v(outn))/2 - v(vcm) + v(xdut.vbn) - v(cmfb))}
Rcm servo cmfb 1e12

.control
* Write each point's device table and output common mode
op
show m : vds vdsat id > sat_mid.txt
let cm = ((v(outp)+v(outn))/2 - v(vcm))*1000
echo "mid $&cm" > cm.txt
let idd_ma = -i(vdd)*1000
echo "ota: quiescent output CM $&cm mV, VDD current $&idd_ma mA"
show m : gm > gm_mid.txt

* Read each input's capacitance at 10 MHz from the current the balun feeds it
ac lin 1 10e6 10e6
let input_capacitance_ff = abs(imag(i(eap)))/(2*pi*10e6*0.5)*1e15
print input_capacitance_ff
setplot op1

* Write the input-referred noise at 50 MHz for the post step's noise factor
noise v(outp,outn) vac lin 1 50e6 50e6
setplot noise1
let input_density = inoise_spectrum
echo "input_density $&input_density" > noise.txt
echo "temperature $temp" >> noise.txt

alterparam swing=0.4
reset
op
show m : vds vdsat id > sat_high.txt
let cm = ((v(outp)+v(outn))/2 - v(vcm))*1000
echo "high $&cm" >> cm.txt

alterparam swing=-0.4
reset
op
show m : vds vdsat id > sat_low.txt
let cm = ((v(outp)+v(outn))/2 - v(vcm))*1000
echo "low $&cm" >> cm.txt
.endc
.end
