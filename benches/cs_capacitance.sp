* Sampling capacitor array: group capacitances and top-plate parasitics
* Each plate is driven in turn with 1 V at 1 MHz while every other port sits at 0 V.
* The current into each held port, over 2 pi f, is the capacitance to that port.

Vta ta 0 0
Vba ba 0 0
Vtb tb 0 0
Vbb bb 0 0
Vsh sh 0 0
Xdut ta ba tb bb sh cs_array

.control

* Drive each bottom plate and read its own top plate
alter @vba[acmag] = 1
ac lin 1 1meg 1meg
let c_a_ff = abs(imag(i(vta))) * 1e15 / (2 * pi * 1e6)
print c_a_ff
alter @vba[acmag] = 0
alter @vbb[acmag] = 1
ac lin 1 1meg 1meg
let c_b_ff = abs(imag(i(vtb))) * 1e15 / (2 * pi * 1e6)
print c_b_ff
alter @vbb[acmag] = 0

* Drive each top plate and read the whole of it and its own bottom plate
alter @vta[acmag] = 1
ac lin 1 1meg 1meg
let total_a_ff = abs(imag(i(vta))) * 1e15 / (2 * pi * 1e6)
let own_a_ff = abs(imag(i(vba))) * 1e15 / (2 * pi * 1e6)
print total_a_ff own_a_ff
alter @vta[acmag] = 0
alter @vtb[acmag] = 1
ac lin 1 1meg 1meg
let total_b_ff = abs(imag(i(vtb))) * 1e15 / (2 * pi * 1e6)
let own_b_ff = abs(imag(i(vbb))) * 1e15 / (2 * pi * 1e6)
print total_b_ff own_b_ff

.endc
.end
