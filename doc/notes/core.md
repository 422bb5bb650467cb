# Oscillator core

The core holds the bias generator and the injection-locked ring (`blocks/core.sp`, which includes `blocks/bias.sp` and `blocks/ilo.sp`). Every figure below comes from schematic simulations with the bench boundary of REF through 100 ohm into a clkbuf_4, a clkbuf_4 with 5 fF on each phase, the bench IBIAS and the delay line's gate load on vbn.

## Bias

IBIAS flows into `ibias` and straight through one ladder of 83 equal res_high_po units (2.85 by 10 um) to vss. The NMOS gate voltages `vinjn` (73 units up) and `vbn` for the delay line (78 units up) are taps of that ladder, so each is a resistor ratio times the 1.20 V that sets IBIAS and does not move with the resistor corner or temperature coefficient. No mirror sits in their path, and 5 more units lead up to the pin. The segment unit lengths are parameters on the `bias` and `core` lines: `lbase` (the bottom 60 units, 10.05 um), `linj` (13 units up to `vinjn`, 9.85 um), `lbn` (5 units up to `vbn`, 11 um) and `ltop` (10 um). One um on every unit of a segment moves the tap above it by 68, 15 and 5.7 mV for `lbase`, `linj` and `lbn`, and every higher tap moves with it. Lengths away from 10 um make the ratios drift slightly, because the unit heads carry no temperature coefficient. The bench reference is built from the same unit (94 units, benches/ibias.inc) so that the ratio holds unit for unit.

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

The ring has three current-starved inverters on internal nodes n0, n1 and n2, with the starving devices at the rails (NMOS width `0.5 * wosc`, PMOS width `kp * wosc`, both at L = 0.5 um). One minimum inverter per node drives the port (p0 from n0, p1 from n1, p2 from n2). The ring nodes therefore carry only short internal wires and the inverter gates, and the port wire and the clkbuf_4 behind it load the inverter outputs instead. REF is inverted once inside `ilo` before the injection inverter, so n0 follows REF and p0 still rises about half a period after REF rises. The ports keep the sampler's order (p0 rise, p1 fall, p2 rise, p0 fall, p1 rise, p2 fall), and the lag moved only from 4.32 to about 4.41 ns at tt and 27 C, so register A keeps its edge.

| parameter | default | sets |
|---|---|---|
| `winj` | 4 | injection NMOS width (L = 1 um), the injection strength |
| `ki` | 2.5 | injection PMOS width over `winj` |
| `wosc` | 1.5 | ring starving width, in units of the 0.5/0.5 bias diode |
| `kp` | 2.5 | ring PMOS starving width over `wosc`, the rise against the fall delay |
| `cnode` | 2 fF | wire on each ring node, estimated for about 10 um inside the ring and its coupling to the next node |
| `cport` | 4 fF | wire on each port, estimated for 20 to 40 um to the core's edge |

We keep the starving devices on the rail side on purpose. With them next to the output, their drain and overlap capacitance slowed the ring to about 43 MHz and doubling `wosc` barely helped. Moving only the PMOS starving device next to the output held the free-running frequency within 3% over temperature, but the ring ran at 67 to 80 MHz whatever the current and its edges came out of order when locked.

voscn stays a diode on a copy of the bench current and vinjn a ratio tap near 0.93 V. With voscn as a 0.80 V ratio tap and `wosc=0.84`, the free-running frequency held within 8.5% over temperature at tt, but it fell to 57 to 80 MHz at ss and the ring lost lock at ss below 45 C. The diode keeps the ring locked at every corner and at both crossings of resistors against transistors.

The ring was sized at `cnode=2f` and `cport=4f`, which is now the default, because the widths move by about 0.3 ns for each fF on a ring node. The first drawing of the core found 3.7 to 5.2 fF of wire on the first cut's ring nodes, so 1 fF was too low an estimate. The figures below come from the scratch lock deck `FIN` in `build/scratch/ring` (REF through 100 ohm into a clkbuf_4, a clkbuf_4 with 5 fF on each phase, the previous bias generator, 1.0 to 1.55 us window). The run `NB` repeated tt, ss and ff with the ladder bias and gave widths within 0.30, 0.31 and 0.36 ns and lags of 4.39 to 4.54 ns.

| corner | lag (ns) | largest width error (ns) | ring power (uW) | free-running f0, REF low (MHz) |
|---|---|---|---|---|
| tt | 4.42 to 4.44 | 0.26 | 23 to 34 | 125, 112, 89 |
| ss | 4.51 to 4.53 | 0.35 | 20 to 26 | 116, 115, 97 |
| ff | 4.37 | 0.34 | 29 to 46 | 124, 109, 88 |
| ss, low resistors | 4.51 to 4.53 | 0.49 | 22 to 26 | 147, 150, 133 |
| ff, high resistors | 4.36 to 4.37 | 0.67 | 30 to 54 | 89, 78, 63 |
| tt, `cnode=1f cport=3f`, half the default (run `FIN1`) | 4.40 to 4.43 | 0.59 | 21 to 30 | 170, 146, 111 |

Temperature runs over -20, 0, 45, 90 and 100 C for the lock figures and -20, 27 and 100 C for f0. The ring power covers the ring, the injection, the REF inverter and the phase inverters. At tt the ring follows REF with all six edges in order at 5.93 and 12.3 ns (169 and 81 MHz, a lock range of +-35%) at -20, 27 and 100 C (run `LR`, at most 19 ppm). From 1.78 to 1.82 V at tt (runs `V178` and `V182`) the lag moves by 24 ps at most and the widths stay within 0.27 ns.

Note that the ring's own stage delay still grows with temperature. With REF held low the free-running frequency falls by about 30% from -20 to 100 C at every corner, and the edge that follows a slow falling input slows most (1.28 to 1.73 ns at tt). That edge has to pull its PMOS switch about 1 V below the supply before the switch conducts, because the pfet_01v8 threshold is near 1 V. The injection hides it while locked, because each REF edge restarts the ring at n0, so the locked widths stay within 0.3 ns at tt, ss and ff. Wider or body-tied PMOS switches, a higher `kp` and a resistor in series with the bias diode did not reduce the drift.

Mismatch moves the widths far more than the lag. Over eight seeds at tt (run `SD`, nominal load, -20, 45 and 100 C) the lag stays between 4.39 and 4.47 ns, but the largest width error reaches 1.42 ns. In that seed voscn sits 34 mV above its nominal value (previous bias generator, and the ladder bias keeps the same diode), because the 0.5/0.5 bias diode and its 0.5/0.5 replica for voscp set the current of all three stages. Their area has to grow, with the ring's starving devices at the same length. A ring with all starving devices and the diode at L = 1 um cut that voscn shift to 12 mV, but it was not tuned to even widths. With the diode and the voscp replica at 2/2 um (the PMOS diode at 12/2 um) and the ring at `wosc=3 kp=0.5`, the shift fell to 6 mV and the worst seed to 0.70 ns (runs `BQ`, twice the load). That ring stays within 0.24 ns over temperature at tt, but reaches 0.52 ns at ss and ff and 0.64 ns at ff with high resistors (run `BC`), so neither sizing meets the widths at every corner and seed.

## Results

The lock bench with the whole core as built (`signoff sim signoff/nelta_ilo.toml lock --corner tt,ss,ff`, schematic, default loads) gives:

| corner | T (C) | freq_err_ppm | lag (ns) | width0..5 (ns) | largest width error (ns) |
|---|---|---|---|---|---|
| tt | -20 | 2.3 | 4.454 | 1.23 1.23 1.52 1.51 1.32 1.19 | 0.19 |
| tt | 27 | 8.5 | 4.447 | 1.19 1.26 1.55 1.47 1.30 1.24 | 0.22 |
| tt | 100 | 4.1 | 4.435 | 1.15 1.41 1.44 1.41 1.39 1.20 | 0.19 |
| ss | -20 | 3.2 | 4.560 | 1.56 1.12 1.35 1.60 1.45 0.92 | 0.41 |
| ss | 27 | 2.5 | 4.539 | 1.40 1.16 1.48 1.51 1.42 1.02 | 0.31 |
| ss | 100 | 6.2 | 4.523 | 1.36 1.24 1.45 1.40 1.47 1.07 | 0.26 |
| ff | -20 | 0.92 | 4.377 | 1.07 1.25 1.65 1.44 1.20 1.39 | 0.32 |
| ff | 27 | 9.8 | 4.383 | 1.00 1.41 1.56 1.42 1.20 1.40 | 0.34 |
| ff | 100 | 2.6 | 4.374 | 1.05 1.55 1.39 1.36 1.34 1.31 | 0.29 |

The lag stays between 4.37 and 4.56 ns, so register A keeps ring edge 0 and its capture sits 4.2 to 4.6 ns after REF at the logic clock. The widths meet 1.333 +- 0.3 ns at tt but not at ss and ff (row `state_widths`, still open). Each lock run takes about 15 s of CPU.

The same benches at the crossings (`make crossings`, schematic) stay locked everywhere (13.7 ppm at worst, ff with high resistors at 27 C) with the lag between 4.38 and 4.59 ns. The largest width error is 0.41 ns at ss and -20 C, 0.31 ns at ff at 1.78 V, 0.24 ns at ss with low resistors and 0.37 ns at ff with high resistors.

The bias settles (every node within 2% of its final value, startup bench) 1.36 to 1.38 us after the supply ramp at tt when IBIAS arrives 0.2 us late, and within 0.07 us when IBIAS is there first (`signoff sim signoff/nelta_ilo.toml startup --corner tt`). The ladder holds about 100 kohm behind `vbn`, so the line's gate load sets that time. At the crossings the late case takes up to 1.51 us (ff with high resistors at -20 C), inside the 2 us row. From 1.78 to 1.82 V at 27 C `vbn` moves by 1.6e-6 % (bias_supply bench, tt).

## Lag against temperature

With the default strong injection the lag is flat. The scratch run `FIN` (twice the estimated load) gives these lags, with the bow taken about the 0/90 C chord:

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

## Layout

layout/core.tcl draws the core with Magic's device generators, placed by hand and wired by explicit paths (`make gds`, then `make layout` for DRC, LVS, extraction and the core's lock row through signoff/core.toml). The ladder is four snaking rows of 2.85 um bars, one bar for each schematic unit, with dummies at the row ends and metal1 links, and the voscn replica's degeneration resistor sits in the same array. The ring is inside a guard ring: the REF inverter and the injection beside stage c, the stages ordered c, a, b, and each phase inverter fed straight from the stage that drives its node. p0..p2 leave the bottom edge on equal metal3 wires. The core is 7,392 um2.

![core layout](../core_layout.png)

doc/core_layout.png is written by `make plot` (layout/plot.py) from the GDS.

In a scratch run with the blocks' estimated wire capacitors removed, the drawing passes the kit's KLayout deck and Magic's full rules with no violation, and LVS matches 120 devices and 8 ports. The extraction (capacitance only) adds 301.5 fF of wire. The ring nodes carry the most that matters:

| node | n0 | n1 | n2 | p0 | p1 | p2 | vbn | vinjn | voscn | vinjp | voscp |
|---|---|---|---|---|---|---|---|---|---|---|---|
| extracted wire (fF) | 4.55 | 3.07 | 4.08 | 1.69 | 1.68 | 1.37 | 26.1 | 17.2 | 18.5 | 16.7 | 12.8 |

The extracted core locks at tt, ss and ff (8.8, 28 and 13 ppm in the core's lock bench), but its state widths are 0.68, 0.88 and 0.57 ns off, against 0.22, 0.41 and 0.29 ns on the schematic with 2 fF per ring node. On the schematic the ring loses lock at ss with 4 fF on every node, so the drawn n0 sits near that edge. The ring has to be resized for 3 to 4.5 fF per node before the sensor's benches can take the extracted core.
