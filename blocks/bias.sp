* bias: bench current through one resistor ladder, with a replica copy for voscn and replica gates for the ring's pmos
.subckt bias ibias aen aenb vbn vinjn vinjp voscn voscp vdd vss lbase=10.05 linj=9.85 lbn=11 ltop=10 losc=1

* ladder
* IBIAS flows from the pin through the enable switch to vss through 83 units of 2.85 um res_high_po, so each tap is a resistor ratio
* times the 1.20 V that sets IBIAS. Keep the unit length at the reference resistor's (10 um) unless a tap has
* to be trimmed. The heads carry no temperature coefficient, so other lengths make the ratios drift.
* vss to the base of the vinjn segment
xrbase1 rb1 vss vss sky130_fd_pr__res_high_po_2p85 l={lbase} $ 2.85 um wide, so the 2,200 um2 below vbn mismatch by about 0.04%
xrbase2 rb2 rb1 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase3 rb3 rb2 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase4 rb4 rb3 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase5 rb5 rb4 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase6 rb6 rb5 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase7 rb7 rb6 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase8 rb8 rb7 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase9 rb9 rb8 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase10 rb10 rb9 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase11 rb11 rb10 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase12 rb12 rb11 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase13 rb13 rb12 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase14 rb14 rb13 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase15 rb15 rb14 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase16 rb16 rb15 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase17 rb17 rb16 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase18 rb18 rb17 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase19 rb19 rb18 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase20 rb20 rb19 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase21 rb21 rb20 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase22 rb22 rb21 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase23 rb23 rb22 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase24 rb24 rb23 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase25 rb25 rb24 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase26 rb26 rb25 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase27 rb27 rb26 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase28 rb28 rb27 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase29 rb29 rb28 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase30 rb30 rb29 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase31 rb31 rb30 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase32 rb32 rb31 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase33 rb33 rb32 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase34 rb34 rb33 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase35 rb35 rb34 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase36 rb36 rb35 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase37 rb37 rb36 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase38 rb38 rb37 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase39 rb39 rb38 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase40 rb40 rb39 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase41 rb41 rb40 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase42 rb42 rb41 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase43 rb43 rb42 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase44 rb44 rb43 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase45 rb45 rb44 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase46 rb46 rb45 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase47 rb47 rb46 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase48 rb48 rb47 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase49 rb49 rb48 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase50 rb50 rb49 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase51 rb51 rb50 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase52 rb52 rb51 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase53 rb53 rb52 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase54 rb54 rb53 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase55 rb55 rb54 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase56 rb56 rb55 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase57 rb57 rb56 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase58 rb58 rb57 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase59 rb59 rb58 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
xrbase60 rbase rb59 vss sky130_fd_pr__res_high_po_2p85 l={lbase}
* base to vinjn
xrinj1 rinj1 rbase vss sky130_fd_pr__res_high_po_2p85 l={linj}
xrinj2 rinj2 rinj1 vss sky130_fd_pr__res_high_po_2p85 l={linj}
xrinj3 rinj3 rinj2 vss sky130_fd_pr__res_high_po_2p85 l={linj}
xrinj4 rinj4 rinj3 vss sky130_fd_pr__res_high_po_2p85 l={linj}
xrinj5 rinj5 rinj4 vss sky130_fd_pr__res_high_po_2p85 l={linj}
xrinj6 rinj6 rinj5 vss sky130_fd_pr__res_high_po_2p85 l={linj}
xrinj7 rinj7 rinj6 vss sky130_fd_pr__res_high_po_2p85 l={linj}
xrinj8 rinj8 rinj7 vss sky130_fd_pr__res_high_po_2p85 l={linj}
xrinj9 rinj9 rinj8 vss sky130_fd_pr__res_high_po_2p85 l={linj}
xrinj10 rinj10 rinj9 vss sky130_fd_pr__res_high_po_2p85 l={linj}
xrinj11 rinj11 rinj10 vss sky130_fd_pr__res_high_po_2p85 l={linj}
xrinj12 rinj12 rinj11 vss sky130_fd_pr__res_high_po_2p85 l={linj}
xrinj13 vinjn rinj12 vss sky130_fd_pr__res_high_po_2p85 l={linj}
* vinjn to vbn
xrbn1 rbn1 vinjn vss sky130_fd_pr__res_high_po_2p85 l={lbn}
xrbn2 rbn2 rbn1 vss sky130_fd_pr__res_high_po_2p85 l={lbn}
xrbn3 rbn3 rbn2 vss sky130_fd_pr__res_high_po_2p85 l={lbn}
xrbn4 rbn4 rbn3 vss sky130_fd_pr__res_high_po_2p85 l={lbn}
xrbn5 vbn rbn4 vss sky130_fd_pr__res_high_po_2p85 l={lbn}
* vbn to the pin
xrtop1 rtop1 vbn vss sky130_fd_pr__res_high_po_2p85 l={ltop}
xrtop2 rtop2 rtop1 vss sky130_fd_pr__res_high_po_2p85 l={ltop}
xrtop3 rtop3 rtop2 vss sky130_fd_pr__res_high_po_2p85 l={ltop}
xrtop4 rtop4 rtop3 vss sky130_fd_pr__res_high_po_2p85 l={ltop}
xrtop5 ltop rtop4 vss sky130_fd_pr__res_high_po_2p85 l={ltop}

* tap decoupling
* Every tap settles with the total capacitance on the ladder (about 100 kohm behind vbn), so these stay small.
xcbn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, the line's gates already hold vbn
xcinj vss vinjn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds vinjn against the injection edges

* voscn from a copy of the line's starving current
* A ratio tap would hold voscn still over the MOS corner and the ring stops at ss. A diode on a copy of the
* line's own degenerated starving current follows the NMOS corner and roughly 1/R, as the ring needs, and
* takes nothing from the ladder but gate charge.
xmn7 nrep vbn nrepsrc vss sky130_fd_pr__nfet_01v8 w=1.67 l=20 ad=0.48 as=0.48 pd=3.92 ps=3.92 $ replica of one starving device of the line, about 1 uA
xrrep nrepsrc vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ its 100 kohm degeneration, as in the line
xmp7 nrep nrep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching against xmp8
xmp8_1 voscn nrep vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=2 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ two fingers, about three times xmp7, so voscn matches the old diode on a copy at tt
xmp8_2 voscn nrep vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=2 ad=1.8125 as=1.8125 pd=13.08 ps=13.08
xrosc voscn od vss sky130_fd_pr__res_high_po_0p35 l={losc} $ minimum length leaves voscn a plain diode
xmn4 od od vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow on purpose: its width effect lifts voscn at ss and holds the ring's delay over corners
xcosc vss voscn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds voscn against the ring edges

* pmos gates from replicas of the starving nmos
xmn5 vinjp vinjn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of one unit of the injection nmos
xmp5 vinjp vinjp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit for xmn5
xmn6 voscp voscn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ring nmos unit, wide like the ring's own so the pmos copy keeps their width effect
xmp6 voscp voscp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pmos unit for xmn6

* power-down
* Off, the pin's current is dumped to vss and the ladder's top is grounded, so every tap falls to 0
* through the ladder itself and no tap carries a switch. The switch sits in series with a current, so
* its drop moves no tap. The two nfets on the IBIAS path are long, because their leakage while on
* is taken from the ladder current.
xmenp aenb aen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the switch and the parking gates
xmenn aenb aen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmsw ltop aenb ibias vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 1 kohm on, a few mV at IBIAS
xmclamp ibias aenb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pin near vss while the source is still on
xmtop ltop aenb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the ladder's top
xmpinj vinjp aen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ injection pmos off
xmposc voscp aen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ring pmos off
xmprep nrep aen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ replica mirror off, so voscn has no source
xmnosc voscn aenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ring nmos off

.ends bias
