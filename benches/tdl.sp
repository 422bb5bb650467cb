* nelta-ilo tdl: delay line plus locked ring at @TEMP@ C, @VDD@ V
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/tsense.sp
.include @ROOT@/benches/ibias.inc
.temp @TEMP@

xtop refin vdd ibias start_d rst_d ref_clk ref_sync aen p0_s p1_s p2_s stop_s vdd 0 tsense
vdd vdd 0 @VDD@

* bench IBIAS
vbandgap bandgap 0 1.2
xibias bandgap ibias bench_ibias

* reference, 100 ps edges through 100 ohm
vref refsrc 0 pulse(0 @VDD@ 0 100p 100p 3.9n 8n)
rref refsrc refin 100

* START and the line reset stand for the logic's registers: each launch edge plus 0.6 ns, and
* with a primed run the reset as START's inverse from cycle 243 of the first frame
vstart startsrc 0 pwl(@START@)
rstart startsrc start_d 100
vrst rstsrc 0 pwl(@RESET@)
rrst rstsrc rst_d 100

* logic inputs, estimated
cp0 p0_s 0 5f
cp1 p1_s 0 5f
cp2 p2_s 0 5f
cstop stop_s 0 5f
cref ref_clk 0 5f
csync ref_sync 0 2f

.save v(refin) v(ref_clk) v(p0_s) v(p1_s) v(p2_s) v(stop_s)
.tran 100p @TSTOP@ 0 @MAXSTEP@
.control
set num_threads=1
* A primed run's first STOPs are not the measured one, so the stop is armed at the measured launch,
* and the priming frames run at the coarse tolerance.
option @COARSE@
stop when time > @FINEAT@
run
delete all
option @FINE@
stop when time > @ARM@
resume
delete all
stop when v(stop_s) > @STOPLEVEL@
resume
rusage time
write @RAW@ v(refin) v(ref_clk) v(p0_s) v(p1_s) v(p2_s) v(stop_s)
.endc
.end
