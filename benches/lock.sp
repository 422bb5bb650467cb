* lock: oscillator core from power-up, locked to REF
.include $ROOT/benches/ibias.inc
.param tstop=2.5u

* supply and bias current
vdd vdd 0 pwl(0 0 1u {vdd})
vbg bg 0 pwl(0 0 0.1u 1.2)
xibias bg ibias bench_ibias

* reference
vref refsrc 0 pulse(0 {vdd} 1.2u 100p 100p 3.9n 8n)
rref refsrc refin 100
xrefbuf refin 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4

xcore ref vdd ibias vbn p0 p1 p2 vdd 0 core

* phase buffers and logic load
xp0buf p0 0 0 vdd vdd p0b sky130_fd_sc_hd__buf_2
xp1buf p1 0 0 vdd vdd p1b sky130_fd_sc_hd__buf_2
xp2buf p2 0 0 vdd vdd p2b sky130_fd_sc_hd__buf_2
cp0 p0b 0 5f
cp1 p1b 0 5f
cp2 p2b 0 5f

* line bias load: the line's starving gates and decoupling, about 280 um2 of gate
xlineload 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58

.save i(vdd) v(vdd) v(refin) v(p0b) v(p1b) v(p2b)
.tran 100p {tstop}
.control
run
rusage totcputime
write lock.raw i(vdd) v(vdd) v(refin) v(p0b) v(p1b) v(p2b)
.endc
.end
