* Common-mode switch S2: on-resistance at VCM
* The gate is on, A sits at 0.9 V, and 100 uA is pushed into B.
* The rise of B over A, over that current, is the on-resistance.

Vdd vdd 0 {vdd}
Vclk clk 0 {vdd}
Va a 0 0.9
Itest 0 b 100u
Xdut a b clk 0 sw_s2

.control
op
let ron_ohm = (v(b) - v(a)) / 100e-6
print ron_ohm
.endc
.end
