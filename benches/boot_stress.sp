* Bootstrapped input switch S1: terminal stress over a clocked run
* The clock ports are driven through two kit inverters each, as the clock generator's last stage drives them.
* IN alternates between 0.5 V and 1.3 V on successive samples, changing while the switch holds,
* so that OUT, which holds 3 pF, starts every sample at the previous sample's value.
* The node voltages go to nodes.txt, where the post step finds the worst terminal pair of every device.

.subckt clock_stage a y vdd
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN1 m a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XN2 y m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends

Vdd vdd 0 {vdd}
Vp pin 0 pulse(0 {vdd} 1n 100p 100p 8.4n 20n)
Vpb pbin 0 pulse({vdd} 0 0 100p 100p 9.8n 20n)
Xphi pin phi vdd clock_stage
Xphib pbin phib vdd clock_stage
Vin in 0 pwl(0 0.5 10n 0.5 10.2n 1.3 30n 1.3 30.2n 0.5 50n 0.5 50.2n 1.3 70n 1.3 70.2n 0.5 90n 0.5)
Cs out 0 3p
Xdut in out phi phib vdd 0 boot_s1
.ic v(out)=1.3

.control
tran 5p 95n
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(in) v(out) v(phi) v(phib) v(vdd) v(xdut.ct) v(xdut.cb) v(xdut.g) v(xdut.x) v(xdut.y) v(xdut.w) v(xdut.p) v(xdut.pb) v(xdut.vh) v(xdut.vl)
let cb_v = v(xdut.ct) - v(xdut.cb)
meas tran cb_hold_v find cb_v at=59n
meas tran g_track_v find v(xdut.g) at=69n
.endc
.end
