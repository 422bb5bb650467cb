nelta-ilo sensor: the whole sensor with the logic in d_cosim, en dropped for one frame and raised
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

* reset released after 20 ns
vrst_n rst_n_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst_n rst_n_src rst_n_a 100

* en high through two priming frames and one reported frame (launches at 72, 2056 and 4040 ns),
* low for 248 cycles from 4 ns after that frame's valid at 5984 ns, then high again
ven en_src 0 pwl(0 {vdd} 5988n {vdd} 5988.1n 0 7972n 0 7972.1n {vdd})
ren en_src en_a 100

* After en rises the frames launch at 8024, 10008, 11992, 13976 and 15960 ns. The first reported
* one (11992 ns, valid at 13936 ns) and the fifth (15960 ns, valid at 17904 ns) are measured.
.save i(vdd) v(refin) v(start_d) v(stop_s) v(p0_s) v(en_a) v(valid) v(ovf) v(code_0) v(code_1) v(code_2) v(code_3)
+ v(code_4) v(code_5) v(code_6) v(code_7) v(code_8) v(code_9) v(code_10)
.tran 100p 17912n 0 1n
.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit. The deck keeps the line-plus-ring benches' 7, which
* halves its CPU.
set xtrtol=7

* up to the first reported frame after the wake
option reltol=1e-2
stop when time > 11392n
run
delete all

* first reported frame
option reltol=1e-3
stop when time > 13944n
resume
delete all

* fourth frame
option reltol=1e-2
stop when time > 15360n
resume
delete all

* fifth frame
option reltol=1e-3
resume

rusage time
write sensor.raw i(vdd) v(refin) v(start_d) v(stop_s) v(p0_s) v(en_a) v(valid) v(ovf) v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7) v(code_8) v(code_9) v(code_10)
.endc
.end
