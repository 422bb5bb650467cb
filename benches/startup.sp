* startup: core bias from a 1 us supply ramp, IBIAS early (copy a) and late (copy b)
.include $ROOT/benches/ibias.inc
.param tstop=5u

* supply ramps from 0.1 to 1.1 us
vdd vdd 0 pwl(0 0 0.1u 0 1.1u {vdd})

* IBIAS a: up before the supply
vbga bga 0 pwl(0 0 20n 1.2)
xibiasa bga ibiasa bench_ibias

* IBIAS b: up 0.2 us after the supply
vbgb bgb 0 pwl(0 0 1.3u 0 1.32u 1.2)
xibiasb bgb ibiasb bench_ibias

* reference
vref refsrc 0 pulse(0 {vdd} 0 100p 100p 3.9n 8n)
rref refsrc refin 100
xrefbuf refin 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4

xcorea ref vdd ibiasa vbna p0a p1a p2a vdd 0 core
xcoreb ref vdd ibiasb vbnb p0b p1b p2b vdd 0 core

* phase buffers and logic load
xp0bufa p0a 0 0 vdd vdd p0oa sky130_fd_sc_hd__buf_2
xp1bufa p1a 0 0 vdd vdd p1oa sky130_fd_sc_hd__buf_2
xp2bufa p2a 0 0 vdd vdd p2oa sky130_fd_sc_hd__buf_2
xp0bufb p0b 0 0 vdd vdd p0ob sky130_fd_sc_hd__buf_2
xp1bufb p1b 0 0 vdd vdd p1ob sky130_fd_sc_hd__buf_2
xp2bufb p2b 0 0 vdd vdd p2ob sky130_fd_sc_hd__buf_2
cp0a p0oa 0 5f
cp1a p1oa 0 5f
cp2a p2oa 0 5f
cp0b p0ob 0 5f
cp1b p1ob 0 5f
cp2b p2ob 0 5f

* line bias load: the line's starving gates and decoupling, about 280 um2 of gate
xlineloada 0 vbna 0 0 sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xlineloadb 0 vbnb 0 0 sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58

.save v(vbna) v(xcorea.vinjn) v(xcorea.vinjp) v(xcorea.voscn) v(xcorea.voscp) v(vbnb) v(xcoreb.vinjn) v(xcoreb.vinjp) v(xcoreb.voscn) v(xcoreb.voscp)
.tran 100p {tstop}
.control
run
rusage totcputime
write startup.raw v(vbna) v(xcorea.vinjn) v(xcorea.vinjp) v(xcorea.voscn) v(xcorea.voscp) v(vbnb) v(xcoreb.vinjn) v(xcoreb.vinjp) v(xcoreb.voscn) v(xcoreb.voscp)
.endc
.end
