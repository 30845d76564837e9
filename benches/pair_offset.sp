* Input pair offset
* Both drains sit at the folding-node voltage and a 1 mA tail feeds the sources.

.param vcm = 0.9
.param vfold = {vdd - 0.25}
.param itail = 1m

Vdd vdd 0 {vdd}
Vda da 0 {vfold}
Vdb db 0 {vfold}
Vcm cm 0 {vcm}
Vid id 0 0
Ega ga cm id 0 0.5
Egb gb cm id 0 -0.5
Itail s 0 {itail}
Xdut da db ga gb s 0 pair_ota

.control
dc vid -0.02 0.02 0.0005
let delta = i(vda) - i(vdb)
meas dc balance when delta = 0
let offset_mv = 1000 * balance
print offset_mv
.endc
.end
