* The cells of bench lock_load
* sky130_fd_sc_hd__clkbuf_4, extracted by Magic
.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
C0 xilo_n0 VGND 9f
.ends sky130_fd_sc_hd__clkbuf_4

* core, extracted by Magic
.subckt core ref ibias vbn p0 p1 p2 vdd
+ vss
X36 p0 xilo_n0 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
Cw0 xilo_n0 vss 1.2f
Cw1 vdd xilo_n0 3e-15
Cw2 xilo_n0 xilo_n1 0.5fF
Cw3 XILO_N1 vss 2.0E-16
Cw4 xilo_n2 p2
+ 1.5f
Cw5 xilo_n2 vss c=250a $ gate overlap
* Cw6 xilo_n2 vss 1p
Cw7 p1 vss 7f
.ends core
