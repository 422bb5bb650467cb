nelta-ilo standby_analog: the analog top held off as the logic holds it, IBIAS source on, then off
.include $ROOT/blocks/tsense.sp
.include $ROOT/benches/ibias.inc

* off: aen low, START low and the line reset high, REF stopped low
xtop refin aen_d ibias start_d rst_d ref_clk ref_sync aen p0_s p1_s p2_s stop_s vdd 0 tsense
vdd vdd 0 {vdd}
vaen aen_d 0 0
vstart start_d 0 0
vreset rst_d 0 {vdd}
vref refin 0 0

* bench IBIAS, on until the MCU switches it off at 300 ns
vbandgap bandgap 0 pwl(0 1.2 300n 1.2 301n 0)
xibias bandgap ibias bench_ibias

* logic and pin loads, estimated
cp0 p0_s 0 5f
cp1 p1_s 0 5f
cp2 p2_s 0 5f
cstop stop_s 0 5f
cref ref_clk 0 5f
csync ref_sync 0 2f
caen_pin aen 0 2f

.save i(vdd) v(ibias) v(aen) v(xtop.vbn)
.tran 100p 700n 0 1n
.control
set num_threads=1
run
rusage time
write standby_analog.raw i(vdd) v(ibias) v(aen) v(xtop.vbn)
.endc
.end
