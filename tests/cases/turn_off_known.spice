* Stand-in switch for the turn-off bench's own test
* Its conductance is 10 mS and falls to 1 uS 0.3 ns after PHI falls through 0.9 V, by a matched delay line.
.subckt boot_s1 IN OUT PHI VDD VSS
Ebuffer drive 0 PHI 0 1
Rdrive drive near 50
Tdelay near 0 far 0 z0=50 td=0.3n
Rload far 0 50
Bswitch IN OUT i = v(IN, OUT) * 0.01 * (1e-4 + (1 - 1e-4) / (1 + exp(-(v(far) - 0.45) / 0.002)))
.ends boot_s1
