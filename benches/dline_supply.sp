dline delay against supply at 27 C
.include $ROOT/blocks/bias.sp
.include $ROOT/benches/ibias.inc

* supplies
vdd vdd 0 {vdd}
vline vddline 0 {vdd}

* bench IBIAS into the bias ladder, which sets vbn
vbandgap bandgap 0 1.2
xibias bandgap ibias bench_ibias
xbias ibias vdd aenb vbn vinjn vinjp voscn voscp vdd 0 bias

* start and reset through kit buffers
vstart start_source 0 pwl(0 0 50n 0 50.1n {vdd} 1.95u {vdd} 1.9501u 0)
vrst rst_source 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 1.95u 0 1.9501u {vdd})
xbuf_start start_source 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
xbuf_rst rst_source 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* line, output inverter and the STOP boundary cell
xline start out rst vbn vddline 0 dline
xoutbuf out stop vddline 0 outbuf
xstop stop 0 0 vdd vdd stop_clock sky130_fd_sc_hd__buf_2
cstop stop_clock 0 20f
* estimated wire load
cwire stop 0 5f

.save v(start_source) v(stop) v(out) v(rst) i(vline)
.save v(xline.n1) v(xline.n2) v(xline.n3) v(xline.n4) v(xline.n5) v(xline.n6) v(xline.n7) v(xline.n8)
.save v(xline.n9) v(xline.n10) v(xline.n11) v(xline.n12) v(xline.n13) v(xline.n14) v(xline.n15) v(xline.n16)
.save v(vbn)

* A 1 ns step cap and reltol 1e-4 hold D to about 0.02 ns; the defaults scatter it by about 1 ns, as much as the bow
.options reltol=1e-4
.tran 0.5n 2u 0 1n

.control
set num_threads=1
option temp=27
foreach supply 1.78 1.80 1.82
  alterparam vdd=$supply
  reset
  run
  rusage time
  write dline_supply_{$supply}.raw
end
.endc
.end
