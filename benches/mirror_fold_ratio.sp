* Folding-source mirror ratio
* A bench servo sets the cascode bias so that the input mirror device has 0.25 V across it.
* The input current only sets the bias; the post step takes the ratio from the cell.

.param iout = 1.25m
.param ratio = 11

Vdd vdd 0 {vdd}
Vset set 0 {vdd - 0.25}
Eservo casc 0 set xdut.x0_1 1000
Vin in sense 0
Iin sense 0 {iout / ratio}
Eo1 out1 0 in 0 1
Eo2 out2 0 in 0 1
Xdut in out1 out2 casc vdd vdd mirror_fold

.control
op
let i_in = i(vin)
let i_out1 = i(eo1)
let i_out2 = i(eo2)
let v_casc = v(casc)
print i_in i_out1 i_out2 v_casc
.endc
.end
