nelta-ilo standby: the whole IP held off by en with its IBIAS source off, REF stopped and then running
.include $ROOT/blocks/tsense.sp
.include $ROOT/benches/ibias.inc
.include $ROOT/build/rtl/tsense_ctrl.spice
* Sparse, not KLU: with the kit cells extracted, KLU finds the off state's operating point singular
* and ngspice falls back to a transient operating point that ran past the 30-minute time-out.

xtop refin aen_d ibias start_d rst_d ref_clk ref_sync aen p0_s p1_s p2_s stop_s vdda 0 tsense
xlogic ref_clk ref_sync rst_n en p0_s p1_s p2_s stop_s start_d rst_d aen_d code_0 code_1 code_2 code_3
+ code_4 code_5 code_6 code_7 code_8 code_9 code_10 valid ovf vddd 0 tsense_ctrl
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* bench IBIAS, switched off by the MCU
vbandgap bandgap 0 0
xibias bandgap ibias bench_ibias

* reference, stopped low until 500 ns
vref refsrc 0 pulse(0 {vdd} 500n 100p 100p 3.9n 8n)
rref refsrc refin 100

* reset released after 20 ns, en low throughout
vrst_n rst_n_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst_n rst_n_src rst_n 100
ven en_src 0 0
ren en_src en 100

* MCU register inputs, estimated
ccode0 code_0 0 2f
ccode1 code_1 0 2f
ccode2 code_2 0 2f
ccode3 code_3 0 2f
ccode4 code_4 0 2f
ccode5 code_5 0 2f
ccode6 code_6 0 2f
ccode7 code_7 0 2f
ccode8 code_8 0 2f
ccode9 code_9 0 2f
ccode10 code_10 0 2f
cvalid valid 0 2f
covf ovf 0 2f
caen_pin aen 0 2f

.save i(vdda) i(vddd) v(aen) v(ref_clk)
.tran 100p 700n 0 1n
.control
set num_threads=1
run
rusage time
write standby.raw i(vdda) i(vddd) v(aen) v(ref_clk)
.endc
.end
