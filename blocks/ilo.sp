* ilo: injection-locked three-stage starved ring with phase inverters
.subckt ilo ref aenb p0 p1 p2 vinjn vinjp voscn voscp vdd vss

* Each stage is a starved inverter whose slow node nK ramps at a mirrored current into about 40 fF, read by
* the phase inverter at its switching point (near VDD/2, which moves little over corners) and squared up
* again by a ring inverter before the next stage. A starved inverter read by the next starved stage trips
* at a threshold instead, and the rise and fall widths then part by up to 0.4 ns between ss and ff.

* REF inverter
* The injection drives n0 in phase with REF, so p0 rises about half a period after REF rises.
xmr1 refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos for pfet mobility
xmr2 refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives only the injection switches

* injection, refb to n0
xmi1_1 si1 vinjp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 26 um in 5 fingers, 13 units of xmp5, so n0's pull-up holds against stage c as its pull-down does
xmi1_2 si1 vinjp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmi1_3 si1 vinjp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmi1_4 si1 vinjp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmi1_5 si1 vinjp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmi2 n0 refb si1 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ twice the ring switch so REF wins the fight at n0
xmi3 n0 refb si4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the ring switch so REF wins the fight at n0
xmi4_1 si4 vinjn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 11 um in 5 fingers, the injection strength; L = 1 um against vinjn drift
xmi4_2 si4 vinjn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmi4_3 si4 vinjn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmi4_4 si4 vinjn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmi4_5 si4 vinjn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98

* injection dummies
* n1 and n2 carry the injection switches' drains too, so the three ring nodes load alike.
xmd1p n1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ as xmi2, off
xmd1n n1 vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as xmi3, off
xmd2p n2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ as xmi2, off
xmd2n n2 vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as xmi3, off

* stage a, r0 to n1
xma1_1 sa1 voscp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 5 fingers, 24 um against xmp6's 6 um, so the rise current is 4 units too
xma1_2 sa1 voscp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
xma1_3 sa1 voscp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
xma1_4 sa1 voscp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
xma1_5 sa1 voscp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
xma2 n1 r0 sa1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ switch, small drop at the starving current
xma3 n1 r0 sa4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ switch, small drop at the starving current
xma4_1 sa4 voscn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 fingers of xmn6's 2/0.5, so the fall current is exactly 4 of its units
xma4_2 sa4 voscn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma4_3 sa4 voscn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma4_4 sa4 voscn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn1 vss n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ node capacitance, so a doubled wire moves the delay by about 7%
xcp1 vdd n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs xcn1, so the rise and fall ramps see the same capacitance

* stage b, r1 to n2
xmb1_1 sb1 voscp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as stage a
xmb1_2 sb1 voscp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmb1_3 sb1 voscp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmb1_4 sb1 voscp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmb1_5 sb1 voscp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmb2 n2 r1 sb1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as stage a
xmb3 n2 r1 sb4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as stage a
xmb4_1 sb4 voscn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage a
xmb4_2 sb4 voscn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4_3 sb4 voscn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4_4 sb4 voscn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn2 vss n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage a
xcp2 vdd n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage a

* stage c, r2 to n0
xmc1_1 sc1 voscp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as stage a
xmc1_2 sc1 voscp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmc1_3 sc1 voscp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmc1_4 sc1 voscp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmc1_5 sc1 voscp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmc2 n0 r2 sc1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as stage a
xmc3 n0 r2 sc4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as stage a
xmc4_1 sc4 voscn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage a
xmc4_2 sc4 voscn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc4_3 sc4 voscn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc4_4 sc4 voscn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn0 vss n0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage a
xcp0 vdd n0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage a

* phase inverters
* Each inverts its ring node, so the ports keep the order p0 rise, p1 fall, p2 rise.
xmq0p p0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the port wire, a buf_2 and xmt0
xmq0n p0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, small load and crowbar on the slow node
xmq1p p1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmq0p
xmq1n p1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xmq0n
xmq2p p2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmq0p
xmq2n p2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xmq0n

* ring inverters
xmt0p r0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the next stage's switches
xmt0n r0 p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmt1p r1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmt0p
xmt1n r1 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xmt0n
xmt2p r2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmt0p
xmt2n r2 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xmt0n

* parking
* Off, the starving devices are cut and the slow nodes would float near the phase inverters' trip point.
xmk0 n0 aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, its drain is ring-node load
xmk1 n1 aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xmk0
xmk2 n2 aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xmk0

.ends ilo
