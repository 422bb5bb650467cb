* ibias_error: the line and its bias at nominal IBIAS and at IBIAS 1% high, side by side
.include $ROOT/blocks/bias.sp
.include $ROOT/benches/ibias.inc

* supplies
vdd vdd 0 {vdd}
vline vddline 0 {vdd}

* bench IBIAS, nominal and 1% high, each into its own bias ladder
vbandgap bandgap 0 1.2
xibias_nominal bandgap ibias_nominal bench_ibias gain=1
xibias_high bandgap ibias_high bench_ibias gain=1.01
xbias_nominal ibias_nominal vdd aenb_nominal vbn_nominal vinjn_nominal vinjp_nominal voscn_nominal voscp_nominal vdd 0 bias
xbias_high ibias_high vdd aenb_high vbn_high vinjn_high vinjp_high voscn_high voscp_high vdd 0 bias

* start and reset through kit buffers
vstart start_source 0 pwl(0 0 50n 0 50.1n {vdd} 1.95u {vdd} 1.9501u 0)
vrst rst_source 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 1.95u 0 1.9501u {vdd})
xbuf_start start_source 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
xbuf_rst rst_source 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* two lines, each with its output inverter and STOP boundary cell
xline_nominal start out_nominal rst vbn_nominal vddline 0 dline
xoutbuf_nominal out_nominal stop_nominal vddline 0 outbuf
xstop_nominal stop_nominal 0 0 vdd vdd clock_nominal sky130_fd_sc_hd__buf_2
cstop_nominal clock_nominal 0 20f
xline_high start out_high rst vbn_high vddline 0 dline
xoutbuf_high out_high stop_high vddline 0 outbuf
xstop_high stop_high 0 0 vdd vdd clock_high sky130_fd_sc_hd__buf_2
cstop_high clock_high 0 20f
* estimated wire load
cwire_nominal stop_nominal 0 5f
cwire_high stop_high 0 5f

.save v(start_source) v(stop_nominal) v(stop_high) v(vbn_nominal) v(vbn_high)

* same accuracy settings as dline_temp
.options reltol=1e-4
.tran 0.5n 2u 0 1n

.control
set num_threads=1
foreach celsius -20 0 27 45 90 100
  option temp=$celsius
  run
  rusage time
  write ibias_error_{$celsius}.raw
end
.endc
.end
