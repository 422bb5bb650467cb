* free_run: the ring's own frequency with the injection cut, at -20, 27 and 100 C
.include $ROOT/benches/ibias.inc

vdd vdd 0 pwl(0 0 0.5u {vdd})
vbg bg 0 pwl(0 0 0.1u 1.2)
xibias bg ibias bench_ibias

* REF held high, injection cut
* With REF high only the injection's pmos path can reach n0, and its current source xmi1 is turned off by
* tying the core's inner net vinjp to vdd. vinjp feeds nothing else but its own replica diode.
vref refin 0 {vdd}
xrefbuf refin 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
vinjcut xcore.vinjp vdd 0

xcore ref vdd ibias vbn p0 p1 p2 vdd 0 core

* phase buffers and logic load
xp0buf p0 0 0 vdd vdd p0b sky130_fd_sc_hd__buf_2
xp1buf p1 0 0 vdd vdd p1b sky130_fd_sc_hd__buf_2
xp2buf p2 0 0 vdd vdd p2b sky130_fd_sc_hd__buf_2
cp0 p0b 0 5f
cp1 p1b 0 5f
cp2 p2b 0 5f

* line bias load
xlineload 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58

.save v(p0b)
.control
foreach temperature -20 27 100
  option temp=$temperature
  tran 100p 1.6u
  write free_{$temperature}.raw v(p0b)
  destroy all
end
rusage totcputime
.endc
.end
