nelta-ilo sensor: the whole sensor with the conversion logic in d_cosim
.include $ROOT/blocks/tsense.sp
.include $ROOT/benches/ibias.inc
.include $ROOT/rtl/cosim.inc

xtop refin ibias start_d rst_d ref_clk p0_s p1_s p2_s stop_s vdd 0 tsense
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

.save i(vdd) v(refin) v(start_d) v(stop_s) v(p0_s) v(valid) v(ovf) v(code_0) v(code_1) v(code_2) v(code_3)
+ v(code_4) v(code_5) v(code_6) v(code_7) v(code_8) v(code_9) v(code_10)
.tran 100p 4.06u
.control
set num_threads=1
run
rusage time
write sensor.raw i(vdd) v(refin) v(start_d) v(stop_s) v(p0_s) v(valid) v(ovf) v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7) v(code_8) v(code_9) v(code_10)
.endc
.end
