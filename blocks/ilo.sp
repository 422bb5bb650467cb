* ilo: injection-locked three-stage starved ring with phase inverters
.subckt ilo ref p0 p1 p2 vinjn vinjp voscn voscp vdd vss winj=4 wosc=1.5 kp=2.5 ki=2.5 cnode=2f cport=4f

* REF inverter
* The injection drives n0 in phase with REF, so p0 rises about half a period after REF rises.
xmr1 refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos for pfet mobility
xmr2 refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives only the injection switches

* injection, refb to n0
xmi1 si1 vinjp vdd vdd sky130_fd_pr__pfet_01v8 w={ki*winj} l=1 ad={0.29*ki*winj} as={0.29*ki*winj} pd={2*(ki*winj+0.29)} ps={2*(ki*winj+0.29)} $ ki balances the injection rise against its fall
xmi2 n0 refb si1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the ring switch so REF wins the fight at n0
xmi3 n0 refb si4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the ring switch so REF wins the fight at n0
xmi4 si4 vinjn vss vss sky130_fd_pr__nfet_01v8 w={winj} l=1 ad={0.29*winj} as={0.29*winj} pd={2*(winj+0.29)} ps={2*(winj+0.29)} $ injection strength, L = 1 um against vinjn drift

* n0 to n1
xma1 sa1 voscp vdd vdd sky130_fd_pr__pfet_01v8 w={kp*wosc} l=0.5 ad={0.29*kp*wosc} as={0.29*kp*wosc} pd={2*(kp*wosc+0.29)} ps={2*(kp*wosc+0.29)} $ kp balances rise against fall delay
xma2 n1 n0 sa1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ switch, twice the nmos for pfet mobility
xma3 n1 n0 sa4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch, least load on the ring
xma4 sa4 voscn vss vss sky130_fd_pr__nfet_01v8 w={0.5*wosc} l=0.5 ad={0.145*wosc} as={0.145*wosc} pd={2*(0.5*wosc+0.29)} ps={2*(0.5*wosc+0.29)} $ wosc units of the bias diode set the stage delay

* n1 to n2
xmb1 sb1 voscp vdd vdd sky130_fd_pr__pfet_01v8 w={kp*wosc} l=0.5 ad={0.29*kp*wosc} as={0.29*kp*wosc} pd={2*(kp*wosc+0.29)} ps={2*(kp*wosc+0.29)} $ kp balances rise against fall delay
xmb2 n2 n1 sb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ switch, twice the nmos for pfet mobility
xmb3 n2 n1 sb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch, least load on the ring
xmb4 sb4 voscn vss vss sky130_fd_pr__nfet_01v8 w={0.5*wosc} l=0.5 ad={0.145*wosc} as={0.145*wosc} pd={2*(0.5*wosc+0.29)} ps={2*(0.5*wosc+0.29)} $ wosc units of the bias diode set the stage delay

* n2 to n0
xmc1 sc1 voscp vdd vdd sky130_fd_pr__pfet_01v8 w={kp*wosc} l=0.5 ad={0.29*kp*wosc} as={0.29*kp*wosc} pd={2*(kp*wosc+0.29)} ps={2*(kp*wosc+0.29)} $ kp balances rise against fall delay
xmc2 n0 n2 sc1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ switch, twice the nmos for pfet mobility
xmc3 n0 n2 sc4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch, least load on the ring
xmc4 sc4 voscn vss vss sky130_fd_pr__nfet_01v8 w={0.5*wosc} l=0.5 ad={0.145*wosc} as={0.145*wosc} pd={2*(0.5*wosc+0.29)} ps={2*(0.5*wosc+0.29)} $ wosc units of the bias diode set the stage delay

* phase inverters
* Each inverts its ring node, so the ports keep the order p0 rise, p1 fall, p2 rise.
xmq0p p0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the port wire and a clkbuf_4
xmq0n p0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, small load on the ring node
xmq1p p1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the port wire and a clkbuf_4
xmq1n p1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, small load on the ring node
xmq2p p2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the port wire and a clkbuf_4
xmq2n p2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, small load on the ring node

* wire loads, estimated
* cnode is about 10 um of wire inside the ring plus its coupling to the next node, cport 20 to 40 um to the core's edge.
cn0 n0 vss {cnode}
cn1 n1 vss {cnode}
cn2 n2 vss {cnode}
cp0 p0 vss {cport}
cp1 p1 vss {cport}
cp2 p2 vss {cport}
cref ref vss 1f
.ends ilo
