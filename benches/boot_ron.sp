* Bootstrapped input switch S1: on-resistance in a clocked run
* The clock port is driven through two kit inverters, as the clock generator's last stage drives it.
* IN steps from 0.5 V to 1.3 V, one level a sample, and 100 uA flows into OUT while the switch tracks.
* The rise of OUT over IN at the end of each track phase, over that current, is the on-resistance.

.subckt clock_stage a y vdd
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 m a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 y m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

Vdd vdd 0 {vdd}
Vp pin 0 pulse(0 {vdd} 1n 100p 100p 8.4n 20n)
Xphi pin phi vdd clock_stage
Vin in 0 pwl(0 0.5 20n 0.5 20.1n 0.7 40n 0.7 40.1n 0.9 60n 0.9 60.1n 1.1 80n 1.1 80.1n 1.3 100n 1.3)
Bt 0 out i = v(phi) > {vdd / 2} ? 100u : 0
Cs out 0 3p
Xdut in out phi vdd 0 boot_s1

.control
tran 5p 100n
let r = (v(out) - v(in)) / 100u
meas tran ron_0p5 find r at=9.2n
meas tran ron_0p7 find r at=29.2n
meas tran ron_0p9 find r at=49.2n
meas tran ron_1p1 find r at=69.2n
meas tran ron_1p3 find r at=89.2n
let ron_ohm = max(max(max(ron_0p5, ron_0p7), max(ron_0p9, ron_1p1)), ron_1p3)
print ron_ohm
.endc
.end
