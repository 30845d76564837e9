* Summing-node route: coupling from a crossing line, shielded and bare
* The crossing line of each cell is driven with 1 V at 1 MHz while every other port sits at 0 V.
* The current into the held route, over 2 pi f, is the coupling capacitance.
* Then the shielded route is driven alone, and the current into its shields gives its own load.

Vas as 0 0 ac 1
Vrs rs 0 0
Vss ss 0 0
Xshielded rs ss as 0 0 route_sum
Vab ab 0 0 ac 1
Vrb rb 0 0
Xbare rb 0 ab 0 0 route_bare

.control
ac lin 1 1meg 1meg
let coupling_ff = abs(imag(i(vrs))) * 1e15 / (2 * pi * 1e6)
let bare_coupling_ff = abs(imag(i(vrb))) * 1e15 / (2 * pi * 1e6)
print coupling_ff bare_coupling_ff

* Drive the shielded route itself and read its capacitance to the shields
alter @vas[acmag] = 0
alter @vab[acmag] = 0
alter @vrs[acmag] = 1
ac lin 1 1meg 1meg
let route_shield_ff = abs(imag(i(vss))) * 1e15 / (2 * pi * 1e6)
print route_shield_ff
.endc
.end
