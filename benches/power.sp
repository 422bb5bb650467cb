nelta-ilo power: the whole sensor with the logic as synthesised kit cells, over a short wake and one frame
.include $ROOT/blocks/tsense.sp
.include $ROOT/benches/ibias.inc
* The logic as built with a 16-cycle wake (make rtl): the product's 200 cycles would take the deck past
* its time-out. The timer's reload is the only change of the RTL; the synthesis maps it into 237 cells
* against 254. The netlist carries estimated wire loads, and signoff gives every kit cell its extracted
* layout.
.include $ROOT/build/rtl_power/tsense_ctrl.spice
* KLU with a relative pivot tolerance of 0.1 (ngspice's default is 1e-3): with the kit cells
* extracted, KLU at its default pivots found the operating point singular or stopped in the first
* nanoseconds on a time step too small, and Sparse ran 1.7 times slower (Design failures, section
* "Power with extracted kit cells").
.options klu pivrel=0.1

* One rail, split into two sources so that the analog top (with its boundary cells) and the logic are
* measured apart. The analog top is held on from the start, so the deck starts from its operating point
* and the frame runs on a settled bias, as after the product's wake; the logic's own aen drives a kit
* buf_2 as in the analog top, and its rise marks the deck's wake.
xtop refin aen_held ibias start_d rst_d ref_clk ref_sync aen p0_s p1_s p2_s stop_s vdda 0 tsense
vaen_held aen_held 0 {vdd}
xaen_load aen_d 0 0 vdda vdda aen_unused sky130_fd_sc_hd__buf_2
xlogic ref_clk ref_sync rst_n en p0_s p1_s p2_s stop_s start_d rst_d aen_d code_0 code_1 code_2 code_3
+ code_4 code_5 code_6 code_7 code_8 code_9 code_10 valid ovf vddd 0 tsense_ctrl
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* bench IBIAS
vbandgap bandgap 0 1.2
xibias bandgap ibias bench_ibias

* reference, 100 ps edges through 100 ohm
vref refsrc 0 pulse(0 {vdd} 0 100p 100p 3.9n 8n)
rref refsrc refin 100

* reset released after 20 ns, then enabled
vrst_n rst_n_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst_n rst_n_src rst_n 100
ven en_src 0 {vdd}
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

* The logic's aen rises at about 40 ns, and after its wake START rises at about 208 ns and again one
* frame later.
.save i(vdda) i(vddd) v(start_d) v(rst_n) v(aen_d)
* A maximum step of 200 ps: with ngspice's default (the 100 ps print step) the deck stopped at 20 ns on a
* time step too small at node aen; 200 ps and 1 ns ran through and agree within 0.2% (Design failures,
* section "Off state").
.tran 100p 2.21u 0 200p
.control
set num_threads=1
run
rusage time
write power.raw i(vdda) i(vddd) v(start_d) v(rst_n) v(aen_d)
.endc
.end
