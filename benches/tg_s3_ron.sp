* Output short S3: on-resistance over the signal range
* The gate is on, A sits at each level from 0.5 V to 1.3 V, and 100 uA is pushed into B.
* The rise of B over A, over that current, is the on-resistance.

Vdd vdd 0 {vdd}
Vclk clk 0 {vdd}
Vclkb clkb 0 0
Va a 0 0.9
Itest 0 b 100u
Xdut a b clk clkb vdd 0 tg_s3

.control
dc va 0.5 1.3 0.02
let ron = (v(b) - v(a)) / 100e-6
let ron_ohm = vecmax(ron)

* Find the level of the worst point
let index = 0
let ron_level_v = 0
while index < length(ron)
    if ron[index] >= ron_ohm
        let ron_level_v = v(a)[index]
    end
    let index = index + 1
end
print ron_ohm ron_level_v
.endc
.end
