* nfet_01v8_lvt 4/0.15 at one gate and drain voltage as m=20 mult=20, as m=20 alone and as 20 separate fingers
Vg g 0 0.8

* m and mult
Vmult dmult 0 0.9
Xmult dmult g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=20 mult=20

* m alone
Valone dalone 0 0.9
Xalone dalone g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=20

* separate fingers
Vf1 f1 0 0.9
Xf1 f1 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Vf2 f2 0 0.9
Xf2 f2 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Vf3 f3 0 0.9
Xf3 f3 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Vf4 f4 0 0.9
Xf4 f4 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Vf5 f5 0 0.9
Xf5 f5 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Vf6 f6 0 0.9
Xf6 f6 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Vf7 f7 0 0.9
Xf7 f7 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Vf8 f8 0 0.9
Xf8 f8 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Vf9 f9 0 0.9
Xf9 f9 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Vf10 f10 0 0.9
Xf10 f10 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Vf11 f11 0 0.9
Xf11 f11 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Vf12 f12 0 0.9
Xf12 f12 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Vf13 f13 0 0.9
Xf13 f13 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Vf14 f14 0 0.9
Xf14 f14 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Vf15 f15 0 0.9
Xf15 f15 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Vf16 f16 0 0.9
Xf16 f16 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Vf17 f17 0 0.9
Xf17 f17 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Vf18 f18 0 0.9
Xf18 f18 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Vf19 f19 0 0.9
Xf19 f19 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Vf20 f20 0 0.9
Xf20 f20 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15

.control
set numdgt=12
op
print i(vmult) i(valone) i(vf1) i(vf2) i(vf3) i(vf4) i(vf5) i(vf6) i(vf7) i(vf8) i(vf9) i(vf10) i(vf11) i(vf12) i(vf13) i(vf14) i(vf15) i(vf16) i(vf17) i(vf18) i(vf19) i(vf20)
print @m.xalone.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xalone.msky130_fd_pr__nfet_01v8_lvt[id]
.endc
.end
