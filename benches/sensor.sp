nelta-ilo sensor: the whole sensor with the logic in d_cosim, woken from the off state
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

* reset released after 20 ns
vrst_n rst_n_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst_n rst_n_src rst_n_a 100

* The analog is off from the start, so it wakes fully discharged when en rises at 101 ns. After the
* wake the frames launch at 1760, 3744, 5728, 7712 and 9696 ns. The first reported one (5728 ns,
* valid at 7672 ns) and the fifth (9696 ns, valid at 11640 ns) are measured.
ven en_src 0 pwl(0 0 101n 0 101.1n {vdd})
ren en_src en_a 100

.save i(vdd) v(refin) v(start_d) v(stop_s) v(p0_s) v(en_a) v(valid) v(ovf) v(code_0) v(code_1) v(code_2) v(code_3)
+ v(code_4) v(code_5) v(code_6) v(code_7) v(code_8) v(code_9) v(code_10) v(xtop.vbn)
.tran 100p 11648n 0 1n
.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit. The deck keeps the line-plus-ring benches' 7, which
* halves its CPU.
set xtrtol=7

* wake and priming frames
option reltol=1e-2
stop when time > 5128n
run
delete all

* first reported frame
option reltol=1e-3
stop when time > 7680n
resume
delete all

* fourth frame
option reltol=1e-2
stop when time > 9096n
resume
delete all

* fifth frame
option reltol=1e-3
resume

rusage time
write sensor.raw i(vdd) v(refin) v(start_d) v(stop_s) v(p0_s) v(en_a) v(valid) v(ovf) v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7) v(code_8) v(code_9) v(code_10) v(xtop.vbn)
.endc
.end
