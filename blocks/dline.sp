* dline: current-starved delay line, starving gates at the bias ladder's vbn tap
.subckt dline in out rst vbn vdd vss wstarve=1.67 lstarve=20 ldegen=100

* vbn decoupling
* Keep the gate load on vbn small. The ladder tap has about 100 kohm behind it, so every pF here adds
* about 0.1 us to the bias settling, and the ring's taps on the same ladder settle with it.
xcbias vss vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 0.14 pF against gate kick
* estimated wire load
cwbias vbn vss 10f

* eight starved stages
xs1 in n1 vbn vdd vss dline_stage wstarve={wstarve} lstarve={lstarve} ldegen={ldegen}
xs2 n1 n2 vbn vdd vss dline_stage wstarve={wstarve} lstarve={lstarve} ldegen={ldegen}
xs3 n2 n3 vbn vdd vss dline_stage wstarve={wstarve} lstarve={lstarve} ldegen={ldegen}
xs4 n3 n4 vbn vdd vss dline_stage wstarve={wstarve} lstarve={lstarve} ldegen={ldegen}
xs5 n4 n5 vbn vdd vss dline_stage wstarve={wstarve} lstarve={lstarve} ldegen={ldegen}
xs6 n5 n6 vbn vdd vss dline_stage wstarve={wstarve} lstarve={lstarve} ldegen={ldegen}
xs7 n6 n7 vbn vdd vss dline_stage wstarve={wstarve} lstarve={lstarve} ldegen={ldegen}
xs8 n7 n8 vbn vdd vss dline_stage wstarve={wstarve} lstarve={lstarve} ldegen={ldegen}

* timing capacitors on the odd nodes
* Only the odd nodes fall slowly, so only they carry the timing capacitance.
xc1 n1 vss dline_load
xc3 n3 vss dline_load
xc5 n5 vss dline_load
xc7 n7 vss dline_load

* reset of the even nodes
* The starved pull-downs would take about a whole measurement to bring the line back, so each even node has its own reset device.
xr2 n2 rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; overpowers the stage pull-up (w=1) while the odd node is still low
xr4 n4 rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xr2
xr6 n6 rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xr2
xr8 n8 rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xr2

* output sharpening
* n8 takes about 70 ns to rise because n7 creeps down, so three plain inverters square it into a sub-200 ps edge.
xp1 s1 n8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, to keep crowbar short on the slow input
xn1 s1 n8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, as xp1
xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; taper of about 3
xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; taper of about 3
xp3 out s2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; drives outbuf (6 um of gate) in about 140 ps
xn3 out s2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; falling out is the timed edge
* estimated wire load
cw1 out vss 5f
.ends dline

* starved inverter
* The pull-up is strong and unstarved, so the slow falling edge only has to swing the next stage's abs(Vtp).
* The even stages carry the same starving device as the odd ones, because their pull-down current sets
* where the next pull-up wins, and a different device there bends the delay curve.
.subckt dline_stage in out vbn vdd vss wstarve=1.67 lstarve=20 ldegen=100
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; trip device of the next stage, also the fast pull-up
xn out in mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, long because its threshold times the next odd edge (about 7 mV of mismatch)
xs mid vbn src vss sky130_fd_pr__nfet_01v8 w={wstarve} l={lstarve} ad={0.29*wstarve} as={0.29*wstarve} pd={2*(wstarve+0.29)} ps={2*(wstarve+0.29)} ; longest single bin, smallest bow spread over corners
xrdegen src vss vss sky130_fd_pr__res_high_po_0p35 l={ldegen} ; about 100 kohm, cuts the bow's sensitivity to vbn about fourfold
* estimated wire load
cw out vss 2f
.ends dline_stage

* timing capacitor
.subckt dline_load node vss
xc vss node vss vss sky130_fd_pr__nfet_01v8 w=14 l=4.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; about 0.55 pF in inversion over the slow swing, D(27 C) near 1.1 us
.ends dline_load
