* bias_supply: vbn against the supply, bias alone, 1.78 V then 1.82 V
.include $ROOT/blocks/bias.sp
.include $ROOT/benches/ibias.inc

vdd vdd 0 pwl(0 1.78 3u 1.78 3.05u 1.82)
vbg bg 0 1.2
xibias bg ibias bench_ibias

xbias ibias vdd aenb vbn vinjn vinjp voscn voscp vdd 0 bias

* line bias load: the line's starving gates and decoupling, about 280 um2 of gate
xlineload 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58

.save v(vbn) v(vdd)
.tran 1n 6u
.control
run
rusage totcputime
write bias_supply.raw v(vbn) v(vdd)
.endc
.end
