* lag_temp: ring lag at -20, 0, 45, 90 and 100 C
.include $ROOT/benches/ibias.inc

vdd vdd 0 pwl(0 0 0.5u {vdd})
vbg bg 0 pwl(0 0 0.1u 1.2)
xibias bg ibias bench_ibias

* reference
vref refsrc 0 pulse(0 {vdd} 0.6u 100p 100p 3.9n 8n)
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

.save v(refin) v(p0b) v(p1b) v(p2b)
.control
foreach temperature -20 0 45 90 100
  option temp=$temperature
  tran 100p 2.1u
  write lag_{$temperature}.raw v(refin) v(p0b) v(p1b) v(p2b)
  destroy all
end
rusage totcputime
.endc
.end
