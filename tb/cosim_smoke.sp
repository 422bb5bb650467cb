cosim smoke: tsense_ctrl in d_cosim over the wake, two priming and two reported frames with ideal stand-ins

.param vdd=1.8
.param period=8n
.param lsb={period/6}
.param lag=3.3n
.param edge=100p

* ref_clk stands in for the analog top's gated reference, which trails ref_sync. It runs from
* time 0, because the logic holds its ref_clk side in reset until the wake is over.
.param skew=300p

* The wake ends WAKE_CYCLES after aen rises on the third REF edge after the release (40 ns), and
* the first launch follows five edges later. cosim_smoke.py puts in the build's WAKE_CYCLES.
.param wake_cycles=200

* Launches every 1984 ns. The two priming frames stop 700.1 and 1500.5 ns after their launches,
* the reported ones 1000.3 and 523.7 ns after theirs.
.param launch1={72n + (wake_cycles + 1)*period}
.param launch2={launch1 + 1984n}
.param launch3={launch2 + 1984n}
.param launch4={launch3 + 1984n}
.param stop1={launch1 + 700.1n}
.param stop2={launch2 + 1500.5n}
.param stop3={launch3 + 1000.3n}
.param stop4={launch4 + 523.7n}
.param tstop={launch4 + 2026n}

.include $ROOT/rtl/cosim.inc

vdd vdd 0 {vdd}

* references and ring phases, edges centred on their nominal times
vsync ref_sync 0 pulse(0 {vdd} {-edge/2} {edge} {edge} {period/2 - edge} {period})
vref ref_clk 0 pulse(0 {vdd} {skew - edge/2} {edge} {edge} {period/2 - edge} {period})
vp0 p0_s 0 pulse(0 {vdd} {lag - edge/2} {edge} {edge} {period/2 - edge} {period})
vp1 p1_s 0 pulse(0 {vdd} {lag + 4*lsb - period - edge/2} {edge} {edge} {period/2 - edge} {period})
vp2 p2_s 0 pulse(0 {vdd} {lag + 2*lsb - edge/2} {edge} {edge} {period/2 - edge} {period})

* control
vrst rst_n_a 0 pwl(0 0 20n 0 {20n + edge} {vdd})
ven en_a 0 {vdd}
caen aen_d 0 2f

* stop rises at a known time and falls once the line reset has begun
vstop stop_s 0 pwl(0 0
+ {stop1 - edge/2} 0 {stop1 + edge/2} {vdd} {launch1 + 1948n} {vdd} {launch1 + 1948n + edge} 0
+ {stop2 - edge/2} 0 {stop2 + edge/2} {vdd} {launch2 + 1948n} {vdd} {launch2 + 1948n + edge} 0
+ {stop3 - edge/2} 0 {stop3 + edge/2} {vdd} {launch3 + 1948n} {vdd} {launch3 + 1948n + edge} 0
+ {stop4 - edge/2} 0 {stop4 + edge/2} {vdd} {launch4 + 1948n} {vdd} {launch4 + 1948n + edge} 0)

.save ref_clk ref_sync aen_d p0_s stop_s start_d rst_d valid ovf code_0 code_1 code_2 code_3 code_4
+ code_5 code_6 code_7 code_8 code_9 code_10

.tran 20p {tstop} 0 20p

.control
set num_threads=1
run
rusage time
write cosim_smoke.raw
.endc
.end
