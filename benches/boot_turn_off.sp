* Bootstrapped input switch S1: turn-off delay
* Two cells share the clock stage and IN. OUT of one is held 10 mV above IN and the other's 10 mV below,
* so the difference of the two OUT currents over 20 mV is S1's conductance, with the clock feedthrough cancelled.
* The delay runs from PHI at the port falling through 0.9 V until the conductance is a hundredth of its value
* 0.2 ns before that crossing, at the end of track. IN sits at 0.5, 0.9 and 1.3 V on the last three samples,
* and the first sample only brings Cb to its clocked charge.

.subckt clock_stage a y vdd
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 m a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 y m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

Vdd vdd 0 {vdd}
Vp pin 0 pulse(0 {vdd} 1n 100p 100p 8.4n 20n)
Xphi pin phi vdd clock_stage
Vin in 0 pwl(0 1.3 14.5n 1.3 14.7n 0.5 34.5n 0.5 34.7n 0.9 54.5n 0.9 54.7n 1.3 75n 1.3)
Xabove in above phi vdd 0 boot_s1
Xbelow in below phi vdd 0 boot_s1
Vabove above above_source 0
Vbelow below below_source 0
Babove above_source 0 v = v(in) + 0.01
Bbelow below_source 0 v = v(in) - 0.01

.control
tran 2p 75n
let g = (i(vbelow) - i(vabove)) / 0.02
let worst = 0

* Measure each sample from its falling edge of PHI
foreach sample 2 3 4
  meas tran edge when v(phi)=0.9 fall=$sample
  let before = edge - 0.2n
  let after = edge + 4n
  meas tran g_on find g at=$&before
  let threshold = g_on / 100
  meas tran off when g=$&threshold fall=last from=$&edge to=$&after
  let delay = off - edge
  echo sample $sample: on $&g_on S, off after $&delay s
  if delay > worst
    let worst = delay
  end
end
let turn_off_ns = worst * 1e9
print turn_off_ns
.endc
.end
