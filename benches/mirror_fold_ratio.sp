* Folding-source mirror ratio
* The input sinks an eighth of the output current; the outputs sit at mid-swing.

.param iout = 1.25m
.param ratio = 8
.param vcasc = 0.9
.param vout = 0.9

Vdd vdd 0 {vdd}
Vcasc casc 0 {vcasc}
Vin in sense 0
Iin sense 0 {iout / ratio}
Vo1 out1 0 {vout}
Vo2 out2 0 {vout}
Xdut in out1 out2 casc vdd vdd mirror_fold

.control
op
let i_in = i(vin)
let i_out1 = -i(vo1)
let i_out2 = -i(vo2)
print i_in i_out1 i_out2
.endc
.end
