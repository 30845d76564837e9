Hold loop step response for the two-pole settling model

* The loop bench's hold network, copied in from the bench by settle_step.tcl at the NETWORK
* line, with its probes carrying no signal. A 10 ps current pulse puts 15 fC on one summing
* node and takes it from the other, which steps the outputs apart by about 10 mV and keeps
* the loop linear.
.param charge=15f width=10p start=1n

* NETWORK

* Charge pulse, 1 ps edges
Iinjp 0 sp pulse(0 {charge/(width+1p)} {start} 1p 1p {width})
Iinjn sn 0 pulse(0 {charge/(width+1p)} {start} 1p 1p {width})

* Hold the error control near the 5 uV band. At reltol 1e-6 this netlist stops on a too-small
* time step at tt, while reltol 1e-5 read the earlier OTA's settling within 1 ps of 1e-6.
.option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

.control
tran 1p 61n 0 2p
let out = v(outp) - v(outn)
meas tran before find out at=0.9n
meas tran final avg out from=56n to=61n
let band = 5e-4 * abs(final - before)
let error = abs(out - final)
meas tran last_out when error=$&band cross=LAST
let step_mv = 1e3 * (final - before)
let settle_ns = 1e9 * (last_out - 1n - 6p)
print step_mv settle_ns
wrdata settle_step.txt out
.endc
.end
