# Oscillator core

The core holds the bias generator and the injection-locked ring (`blocks/core.sp`, which includes `blocks/bias.sp` and `blocks/ilo.sp`). Every figure below comes from schematic simulations with the bench boundary of REF through 100 ohm into a clkbuf_4, a clkbuf_4 with 5 fF on each phase, the bench IBIAS and the delay line's gate load on vbn.

## Bias

IBIAS flows into `ibias`, through the enable switch and then through one ladder of 83 equal res_high_po units (2.85 by 10 um) to vss. The NMOS gate voltages `vinjn` (73 units up) and `vbn` for the delay line (78 units up) are taps of that ladder, so each is a resistor ratio times the 1.20 V that sets IBIAS and does not move with the resistor corner or temperature coefficient. No mirror sits in their path, and 5 more units lead up to the switch. The segment unit lengths are parameters on the `bias` and `core` lines: `lbase` (the bottom 60 units, 10.05 um), `linj` (13 units up to `vinjn`, 9.85 um), `lbn` (5 units up to `vbn`, 11 um) and `ltop` (10 um). One um on every unit of a segment moves the tap above it by 68, 15 and 5.7 mV for `lbase`, `linj` and `lbn`, and every higher tap moves with it. Lengths away from 10 um make the ratios drift slightly, because the unit heads carry no temperature coefficient. The bench reference is built from the same unit (94 units, benches/ibias.inc) so that the ratio holds unit for unit.

`voscn` is a diode (the ring's 0.5/0.5 um unit behind `losc` of res_high_po) on a copy of the line's own starving current. A replica of one starving device (1.67/20 um with its 100 kohm degeneration) has its gate on `vbn` and feeds a PMOS mirror of about 1:3. That current follows the NMOS corner and, through the degeneration resistor, roughly 1/R, so `voscn` behaves like the earlier diode on a copy of IBIAS (0.791, 0.768 and 0.736 V at -20, 27 and 100 C). A plain ratio tap at 0.768 V held the ring too weak at ss, where it did not lock at -20 and 27 C. A copy of IBIAS itself would need the bench current to pass a diode, and any diode in the ladder adds its own Vgs to `vbn`.

The PMOS starving gates come from replica NMOS devices on `vinjn` and `voscn` that pull on PMOS diodes, as before. There is no feedback amplifier and no self-biased loop, so the bias starts whatever the order of VDDA and IBIAS. The ladder itself needs no supply.

Every ladder tap settles with the total capacitance hung on the ladder, because about 100 kohm sits behind `vbn` and the lower taps divide it. The tap decoupling is therefore small (4/4 um MOS capacitors), and the delay line keeps its gate load near 280 um2. With the sixteen-stage line and 8/8 um decoupling the ring was still unlocked in the lock bench's window (1.45 us).

| node (.op with the bench IBIAS) | tt -20 C | tt 27 C | tt 100 C | ss -20 C | ss 27 C | ff 27 C | ff 100 C |
|---|---|---|---|---|---|---|---|
| ibias pin (V) | 1.064 | 1.064 | 1.064 | 1.064 | 1.064 | 1.064 | 1.064 |
| vbn (V) | 1.0005 | 1.0005 | 1.0004 | 1.0002 | 1.0002 | 1.0008 | 1.0007 |
| vinjn (V) | 0.9311 | 0.9311 | 0.9310 | 0.9309 | 0.9308 | 0.9314 | 0.9313 |
| voscn (V) | 0.788 | 0.769 | 0.744 | 0.815 | 0.797 | 0.742 | 0.717 |
| vinjp (V) | 0.501 | 0.555 | 0.642 | 0.489 | 0.543 | 0.568 | 0.654 |
| voscp (V) | 0.678 | 0.755 | 0.876 | 0.649 | 0.726 | 0.782 | 0.904 |
| supply current (uA) | 18.8 | 19.2 | 19.6 | 15.9 | 16.4 | 22.4 | 22.6 |

The bias takes 34.5 uW from VDD at tt and 27 C, plus 10.6 uW that IBIAS delivers into the pin, 45 uW in all. `vbn` moves by 0.07 mV from 0 to 90 C.

## Ring and injection

Each of the three stages is a current-starved inverter whose output node (n0, n1, n2) ramps at a mirrored current into about 40 fF. The node is read by the phase inverter, which drives the port (p0 from n0 and so on), and a second minimum inverter squares the edge up again for the next stage's switches. Each stage therefore switches when its slow node crosses an ordinary inverter's switching point (0.81 to 0.91 V over tt, ss and ff), not when it reaches the next starved stage's threshold, and the rise and fall delays stay together over the corners. REF is inverted once inside `ilo` before the injection inverter, so n0 follows REF and p0 rises about half a period after REF rises. The ports keep the sampler's order (p0 rise, p1 fall, p2 rise, p0 fall, p1 rise, p2 fall).

| device | size (um) | sets |
|---|---|---|
| starving NMOS, `xma4` and its copies | 7/0.5 | the fall current, 3.5 units of the 2/0.5 voscp replica |
| starving PMOS, `xma1` and its copies | 27/0.5 | the rise current, equal to the fall current through the 6/0.5 PMOS diode |
| node capacitors, `xcn1`/`xcp1` and copies | 2/2 nfet to vss, 2/2 pfet to vdd | most of the node's 40 fF, so a doubled wire moves the delay by about 7% |
| injection NMOS `xmi4`, PMOS `xmi1` | 11/1, 26/1 | the injection strength; the PMOS carries about 1.2 times the NMOS current |
| injection dummies `xmd1p`..`xmd2n` | as `xmi2`, `xmi3` | the same drain load on n1 and n2 as the injection puts on n0 |

The three ring copies of the bias current are matched on purpose in an unusual way. The voscn diode `xmn4` stays 0.5/0.5 um, and its narrow-width effect lifts voscn at ss and lowers it at ff, which holds the stage delay over the MOS corner. The replica for voscp (`xmn6`, 2/0.5 um) is wide like the ring's own NMOS, so the PMOS copy carries the same width effect and the rise current equals the fall current at every corner. With a 0.5 um replica the ring's NMOS carried 1.3 to 2.3 times the PMOS current over the corners and the widths parted by up to 0.75 ns. With a wide diode as well, the free-running frequency spread from 62 to 95 MHz between ss and ff.

The free-running frequency with REF held high and the injection cut (bench `free_run`, which ties the core's inner net vinjp to vdd) is 109.5 to 127.9 MHz at tt, ss and ff on the extracted core and drifts by at most 2.2% over -20 to 100 C (`signoff sim` of `free_run` at each corner); the rows free_f0_low, free_f0_high and free_f0_drift hold it to the plan's 100 to 150 MHz (125 MHz +-20%) and a stage delay within +-10%. The first cut's ring fell by about 30% over the same range, because each stage waited for its slow input to reach the next PMOS switch's threshold near 1 V.

In the scratch lock runs with 4.5 and 9 fF on each ring node (run `p1`, tt, ss and ff at -20, 27 and 100 C) the largest width error is 0.19 and 0.29 ns, and the lag stays at 4.52 to 4.76 ns. Mismatch still moves the widths: over eight seeds at tt and 27 C with 4 fF per node (run `sd`) the largest width error ranges from 0.18 to 0.73 ns, while the lag stays within 4.58 to 4.65 ns. The narrow diode that holds the corners sets all three stages' current, and four diode fingers in parallel did not narrow the spread in a scratch run.

The ring, the injection and the inverters draw about 45 uA at tt, against about 12 uA in the previous ring, because the node capacitors carry most of the node's charge.

## Results

Every bench of the sensor's configuration now simulates the extracted core (capacitance only). The lock bench on it (`signoff sim signoff/nelta_ilo.toml lock --corner C --at temp=-20,27,100`) and the same bench with the ring nodes' extracted load doubled (`lock_load`) give:

| corner | T (C) | freq_err_ppm | lag (ns) | largest width error, as drawn (ns) | with twice the node load (ns) |
|---|---|---|---|---|---|
| tt | -20 | 4.1 | 4.66 | 0.21 | 0.13 |
| tt | 27 | 5.2 | 4.64 | 0.23 | 0.12 |
| tt | 100 | 7.2 | 4.61 | 0.26 | 0.12 |
| ss | -20 | 18.5 | 4.78 | 0.07 | 0.23 |
| ss | 27 | 9.4 | 4.77 | 0.08 | 0.13 |
| ss | 100 | 26.1 | 4.76 | 0.18 | 0.07 |
| ff | -20 | 4.6 | 4.56 | 0.33 | 0.17 |
| ff | 27 | 1.3 | 4.56 | 0.32 | 0.17 |
| ff | 100 | 1.6 | 4.58 | 0.40 | 0.21 |

The lag stays between 4.55 and 4.83 ns, so register A keeps ring edge 0. With twice the node load the widths meet 1.333 +- 0.3 ns everywhere (row `state_widths`). As drawn, the free stages run fast at ff, and the two widths at n0 stretch to 1.56 to 1.73 ns (row `state_widths_drawn`, open). Each lock run takes 20 to 35 s of CPU.

At the crossings (`make crossings` on commit c3e04b7's blocks, extracted core) the ring stays locked, at most 43.7 ppm (ff with high resistors, 27 C). Its widths are within 0.15 ns at ff with high resistors, 0.27 to 0.41 ns at ss with low resistors and 0.34 to 0.41 ns at ff at 1.78 V; the lag stays within 4.56 to 4.83 ns and register A's capture within 4.51 to 4.74 ns. The bias settles within 1.95 us at worst (ff with high resistors, -20 C, IBIAS late), 2.5% inside the limit.

The width error follows the ring's own speed. In the CI run of commit c3e04b7 the largest error as drawn is 0.07 to 0.18 ns at ss, where the ring runs free at 109.5 to 114.4 MHz, 0.21 to 0.26 ns at tt (118.9 to 121.8 MHz) and 0.32 to 0.40 ns at ff (126.8 to 127.9 MHz). In every case that misses, the two widths that end and start at an n0 edge are the long ones (1.55 to 1.74 ns) and the four others short (1.09 to 1.32 ns): the free stages run fast and the injected stage takes the rest. Doubling the node load slows the ring, which mends ff (0.21 ns) and costs ss at -20 C (0.23 ns). The schematic core, which carries no wire, bears this out: it runs free at 134 to 153 MHz and its widths are 0.49 to 0.73 ns off at tt, ss and ff (`signoff sim signoff/nelta_ilo.toml lock free_run --schematic --corner tt,ss,ff`, after commit ca65f5d). A ring whose free-running frequency stays near 115 to 120 MHz at every corner, rather than spreading by +-8% between ss and ff, is the next attempt.

The bias settles (every node within 2% of its final value, startup bench, clean-clone CI run of commit c3e04b7) 1.70 to 1.73 us after the supply ramp at tt when IBIAS arrives 0.2 us late, 1.92 to 1.94 us at ss and 1.50 to 1.51 us at ff, and within 0.37, 0.61 and 0.13 us when IBIAS is there first. The ladder holds about 100 kohm behind `vbn`, so the line's gate load sets that time. The ss case leaves 3% of the 2 us limit, against 1.58 us in the CI run of commit 9581133 before the ring was redrawn; which of the changed bias devices added the time was not measured.

## Lag against temperature

With the strong injection the lag is flat. On the extracted core (`signoff sim signoff/nelta_ilo.toml lag_temp --corner C`) it runs from 4.78 ns at -20 C to 4.76 ns at 100 C at ss and from 4.55 to 4.58 ns at ff, with bows of 12 ps or less about the 0/90 C chord. Against the schematic (`--schematic`) the extraction moves the lag by 0.14 ns at ss and 0.11 ns at ff, and its bow by 12 and 6 ps. The lag_temp deck now runs to 2.1 us and measures from 1.5 us, because at ss and -20 C the larger ring was still settling at 1.55 us (158 ppm).

The previous ring gave these lags in the scratch run `FIN` (twice the estimated load), with the bow taken about the 0/90 C chord:

| corner | -20 C | 0 C | 45 C | 90 C | 100 C | bow at 45 C (ps) |
|---|---|---|---|---|---|---|
| tt (ns) | 4.444 | 4.438 | 4.431 | 4.424 | 4.423 | 0 |
| ss (ns) | 4.527 | 4.526 | 4.523 | 4.516 | 4.514 | +2 |
| ff (ns) | 4.371 | 4.372 | 4.366 | 4.365 | 4.366 | -2 |

Over tt, ss, ff, both crossings of resistors against transistors, the supply range and eight seeds the whole lag range is 4.36 to 4.53 ns, far inside the 4.4 ns budget.

The lag bends only through the detuning of the ring against REF. The two free stages run at their own delay d, and the injected stage takes what is left of the 4 ns half period, 4 ns minus 2d. So the widths hold only while 4 ns minus 3d stays within about 0.45 ns. The injection then moves p0 by roughly that detuning divided by the strength ratio K, and the +-35% lock range needs K near 1 or more. The lag can thus swing by about 1 ns, and a monotonic lag bows by about a seventh of its swing, so we expect 0.1 ns at most. The scratch runs agree:

| run | ring | vinjn (V) | `winj` | bow at 45 C, tt / ss / ff (ps) | lag range (ns) | largest width error (ns) |
|---|---|---|---|---|---|---|
| `FIN` | final, twice the load | 0.93 | 4 | 0 / +2 / -2 | 4.36 to 4.53 | 0.35 |
| `k1`, `y1` | `wosc=1.45 kp=1.8`, nominal load | 0.70 | 1 | +58 / -25 / +20 | 4.48 to 5.08 | 0.90 |
| `A2` | final, twice the load | 1.00 | 0.42 | -44 / -35 / -41 | 4.69 to 5.08 | 0.68 |
| `A3` | final, twice the load | 0.70 | 0.5 | -28 / -93 / -73 | 4.69 to 6.05 | 0.45 |
| `A4` | final, twice the load | 0.645 | 0.42 | unlocked / -219 / unlocked | 4.74 to 6.09 at ss | 0.48 at ss |
| `x1` | voscn tap 0.80 V, `wosc=0.84` | 0.70 | 1 | -51 / unlocked below 45 C / -1 | 4.96 to 5.41 at tt | 0.25 at tt |

vinjn below the NMOS zero-temperature-coefficient point (about 0.95 V for the 1/1 device) makes the injection grow with temperature. vinjn above it lets the injection fall slightly with temperature. Either way the lag bows by only a few tens of picoseconds, and with the final ring both settings bend the same way (convex). The only bow above 0.2 ns (`A4` at ss) comes with lock lost at tt and ff. So the lag can be steered from about -0.09 to +0.06 ns while locked, and cannot match a line bow of 0.25 to 0.4 ns. We keep the strong injection, whose lag is flat to a few picoseconds, so the line has to be straight on its own.

## Power-down

`aen` high runs the core. One minimum inverter (`xmenp`, `xmenn`) makes `aenb`, which drives the switch and every NMOS of the power-down, while the pull-ups take `aen` itself. With `aen` low the devices below hold every node of the core at a rail:

| node | held at | by |
|---|---|---|
| `ibias` pin | vss | `xmclamp` (1/2 um), with the switch `xmsw` (8/0.15 um) open |
| ladder top `ltop`, and so every tap | vss | `xmtop` (1/2 um) |
| `vinjp`, `voscp`, `nrep` | vdd | `xmpinj`, `xmposc`, `xmprep` (0.42/0.5 um) |
| `voscn` | vss | `xmnosc` (0.42/0.5 um) |
| ring nodes n0, n1, n2 | vss | `xmk0`..`xmk2` (0.42/0.15 um) |

No tap carries a switch. The switch sits in series with the ladder current, so its drop of a few mV moves no tap. The two NMOS on the IBIAS path are long because, while the core runs, their leakage is taken from the ladder current. Without the parking devices the slow nodes would float near the phase inverters' switching point, and each parking drain is ring-node load, so those devices are minimum size.

## Layout

layout/core.tcl draws the core with Magic's device generators, placed by hand and wired by explicit paths (`make gds`, then `make layout` for DRC, LVS, extraction and the core's lock row through signoff/core.toml). The ladder is four snaking rows of 2.85 um bars, one bar for each schematic unit, with dummies at the row ends and metal1 links, and the voscn replica's degeneration resistor sits in the same array. The ring is a 52.7 by 12.8 um band under the bias, inside a substrate-tap guard ring: the REF inverter and the injection beside stage c, the stages in the order c, a, b and drawn alike. Each node runs on a short local-interconnect band with its switch drains, its injection switches or dummies, both node capacitors and the phase inverter. p0..p2 leave the bottom edge on identical drops, and the bias lines come down a channel on the left. The ring's device widths and finger counts are variables at the top of the script. The core is 8,385 um2.

The power-down devices fill free space in the bias block, so the outline did not grow. The switch, the enable inverter, `xmclamp` and `xmtop` (drawn as the two fingers of one device around a shared vss strip) and `xmnosc` form a short row under the ladder's first column, drawn like a ring row around a metal1 band of `aenb`. The switch's `ltop` strip rises straight to the end of the ladder. The three pull-ups sit in the PMOS row's well, left of `xmp8`. Each parking NMOS is placed under its stage's switch NMOS, with its drain joined to the switch drain in li. Its gate drops to an `aenb` line in metal4, which runs along the ring's bottom edge and up the left edge to the row. It is the only metal4 in the core.

| port | layer | place | use |
|---|---|---|---|
| `ref` | metal2 | left edge, level with the ring's gate band | reference clock and injection |
| `aen` | metal3 | left, level with the power-down row | enable, high to run |
| `ibias` | metal2 | power-down row, under the ladder's first column | bias current in |
| `vbn` | metal3 | under the ladder, left of centre | delay line's NMOS bias |
| `p0`, `p1`, `p2` | metal3 | bottom edge, one under each stage | ring phases |
| `vdd` | metal3 | left riser | supply |
| `vss` | metal3 | left riser | ground |

![core layout](../core_layout.png)

doc/core_layout.png is written by `make plot` (layout/plot.py) from the GDS.

The drawing passes the kit's KLayout deck and Magic's full rules with no violation, and LVS matches 178 devices and 9 ports (signoff/core.toml). The extraction adds 436 fF of wire in all. Summed over every coupling, the nets that matter carry:

| net | n0 | n1 | n2 | p0 | p1 | p2 | r0 | r1 | r2 | vbn |
|---|---|---|---|---|---|---|---|---|---|---|
| extracted (fF) | 3.88 | 3.77 | 3.70 | 2.15 | 2.16 | 2.09 | 2.20 | 2.20 | 6.14 | 26.2 |

Of the 3.7 to 3.9 fF on a ring node, about 1.2 fF is the node capacitors' own poly ends and contacts and 0.95 fF the switch and dummy strips, so the wire itself is about 1.1 fF. The parking NMOS adds 0.12, 0.12 and 0.09 fF to n0, n1 and n2, of which 0.03 to 0.07 fF couples to the `aenb` gate line and about 0.05 fF to vss. n2 gains less because the metal4 line ends at stage b and does not run past its node. r2 carries more because its return wire runs over the PMOS row, which moves the ss widths by only 0.02 ns.

The schematic carries the fingers as drawn, because the kit's models shift the threshold of narrow fingers more at ss and ff. With the ring's single 7 um devices replaced by 4 x 1.75 um fingers, the extracted widths moved by up to 0.3 ns.

The drawn core's own budgets against the schematic are in the pending list (core-drawn-budgets), because the schematic no longer carries the wire estimates that LVS refuses. With REF held high and the injection cut, the extracted ring runs 17 to 18% slower than the schematic without any wire (119 to 122 MHz against 145 to 147 MHz at tt, `free_run`, extracted and `--schematic`).
