nelta-ilo noise: vbn noise and one starving branch's current noise, for the datasheet's estimate
.include $ROOT/blocks/bias.sp
.include $ROOT/benches/ibias.inc

vdd vdd 0 {vdd}

* bench IBIAS into the ladder, and the line idle on vbn
vbandgap bandgap 0 1.2 ac 1
xibias bandgap ibias bench_ibias
xbias ibias vdd aenb vbn vinjn vinjp voscn voscp vdd 0 bias
vstart start 0 0
vrst rst 0 {vdd}
xline start out rst vbn vdd 0 dline

* one starving branch of a slow odd edge, drain held mid-ramp
* The gate sits on a noiseless source at vbn's level, so this branch shows the line's own noise only.
vgate gate 0 1.0
vdrain drain_source 0 1.45
vsense drain_source drain 0
xswitch drain vdd mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstarve mid gate src 0 sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.48 as=0.48 pd=3.92 ps=3.92
xdegen src 0 0 sky130_fd_pr__res_high_po_0p35 l=100
hsense branch 0 vsense 1e6

.control
set num_threads=1
op
echo "vbn_v $&v(vbn)" > noise.txt
echo "branch_a $&i(vsense)" >> noise.txt
alter vgate dc = 1.001
op
echo "branch_1mv_a $&i(vsense)" >> noise.txt
alter vgate dc = 1.0

* vbn over 10 Hz to 1 GHz, the node's own RC sets the band
noise v(vbn) vbandgap dec 20 10 1g
echo "vbn_noise_v $&onoise_total" >> noise.txt

* branch current noise up to 2 MHz, the band of a 260 ns average
noise v(branch) vbandgap dec 20 10 2meg
echo "branch_noise_v_per_ua $&onoise_total" >> noise.txt
.endc
.end
