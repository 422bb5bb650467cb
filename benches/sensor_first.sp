nelta-ilo model bench's sensor run: the whole sensor with the logic in d_cosim, to its first reported conversion
.include $ROOT/blocks/tsense.sp
.include $ROOT/benches/ibias.inc
.include $ROOT/rtl/cosim.inc

xtop refin aen_d ibias start_d rst_d ref_clk ref_sync aen p0_s p1_s p2_s stop_s vdd 0 tsense
vdd vdd 0 {vdd}

* bench IBIAS
vbandgap bandgap 0 1.2
xibias bandgap ibias bench_ibias

* reference, 100 ps edges through 100 ohm
vref refsrc 0 pulse(0 {vdd} 0 100p 100p 3.9n 8n)
rref refsrc refin 100

* reset released after 20 ns, then enabled
vrst_n rst_n_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst_n rst_n_src rst_n_a 100
ven en_src 0 {vdd}
ren en_src en_a 100

* The wake follows the release, the first launch comes at 1680 ns and a frame takes 1984 ns. After
* the two priming frames, the first reported frame launches at 5648 ns and strobes valid at 7592 ns,
* and the run ends one cycle later.
.save v(refin) v(start_d) v(stop_s) v(p0_s) v(valid) v(ovf) v(code_0) v(code_1) v(code_2) v(code_3)
+ v(code_4) v(code_5) v(code_6) v(code_7) v(code_8) v(code_9) v(code_10)
.tran 100p 7600n 0 1n
.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit. The deck keeps the line-plus-ring benches' 7, so it
* sees the numerics the model's fit comes from, and the run takes half the CPU.
set xtrtol=7

* wake and priming frames
option reltol=1e-2
stop when time > 5048n
run
delete all

* reported frame, from 600 ns before its launch
option reltol=1e-3
resume

rusage time
write sensor.raw v(refin) v(start_d) v(stop_s) v(p0_s) v(valid) v(ovf) v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7) v(code_8) v(code_9) v(code_10)
.endc
.end
