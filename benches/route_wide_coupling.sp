* Wide metal3 route: coupling from a crossing metal5 line
* The crossing line is driven with 1 V at 1 MHz while every other port sits at 0 V.

Va a 0 0 ac 1
Vr r 0 0
Xdut r 0 a 0 0 route_wide

.control
ac lin 1 1meg 1meg
let coupling_ff = abs(imag(i(vr))) * 1e15 / (2 * pi * 1e6)
print coupling_ff
.endc
.end
