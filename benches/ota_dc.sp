OTA DC gain from an operating-point perturbation

* The OTA sits in unity DC feedback through 1 GH chokes with the CMFB servo, as in
* ota_op. Sources in the chokes move each output by plus and minus 20 mV, and the
* gain is the change of the differential output over that of the differential input.
.param step=0
.options reltol=1e-7 vntol=1e-12 abstol=1e-15

Xdut inp inn outp outn outp outn cmfb vcm 0 vdd ibias vdd 0 ota
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Ibias vdd ibias 20u

* Feedback
Lp outp fbn 1G
Vsp fbn inn dc {-step}
Ln outn fbp 1G
Vsn fbp inp dc {step}

* CMFB servo
Ecm servo 0 value={1e6*((v(outp)+v(outn))/2 - v(vcm) + v(xdut.vbn) - v(cmfb))}
Rcm servo cmfb 1e12

.control
alterparam step=0.02
reset
op
let difference = v(outp) - v(outn)
set out_up = $&difference
let difference = v(inp) - v(inn)
set in_up = $&difference
alterparam step=-0.02
reset
op
let out_down = v(outp) - v(outn)
let in_down = v(inp) - v(inn)
let dc_gain_db = db(($out_up - out_down)/($in_up - in_down))
print dc_gain_db
.endc
.end
