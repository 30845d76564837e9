* Bootstrapped input switch S1: terminal stress over a clocked run
* The clock port is driven through two kit inverters, as the clock generator's last stage drives it.
* IN holds each end of its range through the opening of S1 and steps 5 ns after PHI falls,
* alternating between 0.5 V and 1.3 V, so that OUT on 3 pF starts every sample at the previous sample's value.
* Every net of the cell goes to nodes.txt, where the post step finds the worst terminal pair of every device.

.subckt clock_stage a y vdd
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 m a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 y m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

Vdd vdd 0 {vdd}
Vp pin 0 pulse(0 {vdd} 1n 100p 100p 8.4n 20n)
Xphi pin phi vdd clock_stage
Vin in 0 pwl(0 0.5 14.5n 0.5 14.7n 1.3 34.5n 1.3 34.7n 0.5 54.5n 0.5 54.7n 1.3 74.5n 1.3 74.7n 0.5 95n 0.5)
Cs out 0 3p
Xdut in out phi vdd 0 boot_s1
.ic v(out)=1.3

.control
tran 5p 95n
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(in) v(out) v(phi) v(vdd) v(xdut.ct) v(xdut.cb) v(xdut.g) v(xdut.x) v(xdut.y) v(xdut.w) v(xdut.p) v(xdut.pb) v(xdut.d) v(xdut.stack) v(xdut.vh) v(xdut.vl)
let cb_v = v(xdut.ct) - v(xdut.cb)
let boost_v = v(xdut.g) - v(in)
meas tran cb_hold_v find cb_v at=59n
meas tran g_track_v find v(xdut.g) at=69n
meas tran boost_low_v find boost_v at=49.3n
meas tran boost_high_v find boost_v at=69.3n

* Take the current drawn from IN as S1 opens, while CB's pull-down and the devices that hold CB at IN are both on
let iin = -i(vin)
let in_hold_peak_ua = 0
let in_hold_charge_fc = 0
foreach count 2 3 4 5
  meas tran edge when v(phi)=0.9 fall=$count
  meas tran level find v(in) at=$&edge
  let before = edge - 0.2n
  let after = edge + 3n
  meas tran high max iin from=$&before to=$&after
  meas tran low min iin from=$&before to=$&after
  meas tran charge integ iin from=$&before to=$&after
  let peak_ua = max(abs(high), abs(low)) * 1e6
  let charge_fc = charge * 1e15
  echo hold edge $count: IN $&level V, peak $&peak_ua uA, $&charge_fc fC
  if peak_ua > in_hold_peak_ua
    let in_hold_peak_ua = peak_ua
  end
  if abs(charge_fc) > abs(in_hold_charge_fc)
    let in_hold_charge_fc = charge_fc
  end
end
print in_hold_peak_ua in_hold_charge_fc
.endc
.end
