* Reduction case: a resistor whose value is not a number
.subckt garbled A G VSS
X0 A__t0 G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
R0 A A__t0 ten
.ends garbled
