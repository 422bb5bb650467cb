# Delay line

The line is eight current-starved inverters followed by three plain inverters. Each stage has a strong unstarved pull-up (1/0.15 um), a switch (1/0.5 um) and a starving NMOS (1.67/20 um) whose source sits on 100 kohm of res_high_po (0.35 by 100 um) and whose gate sits at `vbn`. A START edge makes the four odd nodes fall slowly, each through about 0.55 pF of MOS capacitance (14/4.5 um), and the next stage's PMOS pulls the even node up once the odd node is about 0.69 V below VDD. The delay is four slow edges, each a fixed charge over the starved current of about 1 uA. The output inverters turn the slow rise of n8 (about 73 ns from 10 to 90%) into a 126 ps falling edge on `out`.

`vbn` comes from the bias ladder in the core. The bench current IBIAS flows through a string of equal res_high_po units, so `vbn` is a resistor ratio times the 1.20 V that sets IBIAS, about 1.00 V at every corner and temperature. No mirror sits in its path. Only the MOS devices drift, and the delay falls with temperature because the swing (the next PMOS's abs(Vtp)) falls by about 2.3 mV/K while the starved current changes far less.

The sizes come from the line's bow and its spread, not from the delay alone:

- The degeneration resistor makes the current follow the starving threshold (and `vbn`) about four times less than a bare gate at the same current. The bow now moves by 0.09 ns per mV of `vbn` at -20 C, against 0.30 ns in the first cut.
- A 20 um starving device (the longest single model bin) spreads the bow over the corners about half as much as 12 um.
- The switch's threshold sets when the next odd edge starts, because the even node rises slowly. At 0.5/0.15 um its mismatch is about 44 mV (the kit scales the threshold mismatch up for short, narrow devices) and it gave most of the bow spread over seeds. At 1/0.5 um it is about 7 mV.
- The even stages carry the same starving device as the odd ones. Their pull-down current sets where the next pull-up wins, and a smaller device there (0.5/6 or 0.84/10 um) bent the curve by several ns.
- Eight stages instead of sixteen halve the gate load on `vbn`. The ladder has about 100 kohm behind `vbn`, and the ring's taps on the same ladder settle with it. With sixteen stages (about 5 pF of gate) the ring was still unlocked in the lock bench's window.

## Ports

| port | direction | function |
|---|---|---|
| in | input | START from a buf_2, rises at launch and stays high until reset |
| out | output | high at idle, falls once the edge has crossed the line |
| rst | input | high for the reset cycles while START is low, pulls the even nodes low |
| vbn | input | starving gate bias from the core's ladder (about 1.00 V), gate load only (about 280 um2 of gate) |
| vdd, vss | supply | analog rail |

The subcircuit parameters are `wstarve`, `lstarve` and `ldegen` (um of 0.35 um res_high_po). The bias point is set in the core (`lbn`, see the core notes).

## Bias point

The bow is the deviation of D from the straight line through D(0) and D(90), with tsense.measure's sign (the value at 45 C, negative for a convex curve). Scanning the ladder's `lbn` (5.7 mV of `vbn` per um) moves the bows at the three corners together. At 1.00 V (lbn = 11) the largest nonlinearity over tt, ss and ff is smallest. At 0.994 V ss is slightly better and tt worse.

| vbn (V) | lbn (um) | tt nl (%) | ss nl (%) | ff nl (%) | tt bow at 45 C (ns) |
|---|---|---|---|---|---|
| 0.994 | 10 | 0.357 | 0.078 | 0.092 | -1.72 |
| 1.000 | 11 | 0.287 | 0.096 | 0.083 | -1.34 |

That scan was made with 0.5 pF of decoupling on `vbn` in the line and in the bias. The final 0.14 pF changes the figures slightly (results below).

The bows do not keep one sign over the corners (convex at tt, concave at ss) and are 0.1 to 1.3 ns in size, so no bias point gives the 0.25 to 0.4 ns of one sign that compensation by the ring would need. The line meets the nonlinearity rows on its own.

## Mismatch budget

The budget was made on the first cut (sixteen stages, 1/12 um starving devices without degeneration, 0.5/0.15 um switches, `vbn` from a three-stage mirror copy of IBIAS into a 0.35 by 94.5 um resistor) before any resizing. Sensitivities come from a copy of benches/dline_temp.sp at tt with `vbn` from an ideal source at 0.885 V (the first cut's best point with a fixed ratio) and a DC source in series with the gates of a device group (±2 mV for `vbn`, ±10 mV for the trip PMOS and the switches, all eight devices of a group at once). Each group's sigma is the kit's coefficient for one device, and eight independent devices average by the square root of eight.

| quantity per mV | span (ns) | bow -20 C (ns) | bow 45 C (ns) | bow 100 C (ns) |
|---|---|---|---|---|
| vbn (the starving threshold of all eight acts the same with opposite sign) | 3.82 | -0.301 | 0.212 | -0.091 |
| trip PMOS threshold, all eight | 0.056 | -0.022 | 0.010 | -0.002 |
| switch threshold, all eight | 0.044 | -0.030 | 0.021 | -0.007 |

| device group | sigma | span sigma (ns) | bow sigma -20 / 45 / 100 C (ns) |
|---|---|---|---|
| IP resistor, 0.35 by 94.5 um | 0.36%, 3.2 mV of vbn | 12.1 | 0.95 / 0.67 / 0.29 |
| bench reference, 0.35 by 118 um | 0.32%, 2.8 mV | 10.8 | 0.85 / 0.60 / 0.26 |
| idl copy (bias mirror) | 2.74% of idl, 24 mV | 92.5 | 7.29 / 5.13 / 2.21 |
| starving NMOS, eight of 1/12 um | 1.17 mV each | 1.6 | 0.12 / 0.09 / 0.04 |
| trip PMOS, eight of 1/0.15 um | 15.1 mV each | 0.3 | 0.12 / 0.06 / 0.01 |
| switch NMOS, eight of 0.5/0.15 um | 44 mV each | 0.7 | 0.47 / 0.32 / 0.11 |
| all | | 94.0 | 7.4 / 5.2 / 2.3 |

The resistor rows use the kit model's body coefficient (2.06 %um over sqrt(w l), which a 40-instance run reproduces within its scatter). A coefficient of 3.47 %um would scale both resistor rows by 1.68. The idl copy's sigma comes from 40 instances of the first cut's bias, each with an ideal 10 uA input and its output held at 0.9 V. The NMOS sigmas include the kit's geometry factor on the threshold (1.21 at 1/12 um, 3.6 at 0.5/0.15 um). Eight seeds of the line alone with an ideal `vbn` gave 2.2 ns of span sigma and 0.55 / 0.36 / 0.13 ns of bow sigma, against 1.8 and 0.50 / 0.34 / 0.12 ns from the last three rows.

The mirror copy dominated everything, so `vbn` moved into the ladder. The switch was the largest of the line's own groups, so it was lengthened. In the final line the bow moves by 0.09 ns (at -20 C) and the span by 1.7 ns per mV of `vbn`, the ladder below `vbn` (78 units, 2,200 um2) mismatches by 0.04% (0.44 mV) and the bench reference (94 units, 2,700 um2) by 0.04% (0.40 mV), so the resistors add about 0.05 ns of bow sigma.

## IBIAS accuracy

`vbn` is IBIAS times a ladder resistance, so an IBIAS error goes straight into the starving gate. The figure takes a part trimmed at 0 and 90 C with nominal IBIAS, raises IBIAS by 1% (a bench gain of 1.01), and compares the temperature read through the nominal trim line with the true one. The bow change is the 45 C deviation of the shifted curve about its own 0/90 C line, minus that of the nominal curve, so it is the bow error of a part trimmed at the shifted IBIAS. The testbench is benches/ibias_error.sp with the post `python -m tsense.ibias`, which runs the line and its bias at nominal and at 1% high side by side.

| corner | error at -20 C (C) | at 27 C (C) | at 100 C (C) | bow change (ns) | nl change (% of span) |
|---|---|---|---|---|---|
| tt | 11.6 | 9.2 | 5.8 | 0.61 | 0.02 |
| ss | 13.1 | 10.0 | 6.8 | 0.61 | 0.13 |
| ff | 11.6 | 9.2 | 5.9 | 0.05 | 0.02 |

An offset of IBIAS present at trim is harmless (the bow changes by 0.6 ns at most), but any change after trim is not. For 0.1 C the IBIAS ratio (1.20 V over the reference resistor) must hold within about 0.01% from trim to use. This means that the 1.20 V source's own drift over temperature enters in full, and that the reference resistor must be res_high_po of the ladder's unit (2.85 by 10 um) so its temperature coefficient, heads included, cancels in the ratio.

## Results

All figures are schematic. The line-alone runs are copies of benches/dline_temp.sp with a 3 us window (the line, outbuf, the bias block and the bench IBIAS from benches/ibias.inc), measured from START at the pulse source to STOP out of outbuf, both at VDD/2. Corners are tt (1.80 V), ss (1.78 V, resistors high) and ff (1.82 V, resistors low), each swept over -20 to 100 C.

| corner | D(-20) (ns) | D(27) (ns) | span D(90)-D(0) (ns) | bow -20 / 45 / 100 C (ns) | nl (% of span) | temperature error (C) |
|---|---|---|---|---|---|---|
| tt | 1242.5 | 1055.0 | -358.8 | -0.39 / -1.15 / +1.13 | 0.241 | 0.29 |
| ss | 1553.5 | 1340.4 | -412.1 | -0.96 / +1.24 / -0.02 | 0.226 | 0.27 |
| ff | 961.0 | 812.4 | -286.2 | -0.65 / +0.12 / +0.36 | 0.171 | 0.20 |

| supply at 27 C, tt | 1.78 V | 1.80 V | 1.82 V |
|---|---|---|---|
| D (ns) | 1053.5 | 1055.0 | 1056.6 |

The line moves by 3.1 ns for 1.78 to 1.82 V, about 0.8 C at the tt slope.

The tdl bench (line, core and outbuf, `signoff sim signoff/nelta_ilo.toml tdl --corner tt`) gives the figures in the table below.

| figure | tt | tt, seeds 1 to 8 |
|---|---|---|
| nl_pct | 0.247 | 0.229 to 0.328 |
| temp_err_c | 0.295 | 0.273 to 0.392 |
| span_ns | -357.9 | -362.6 to -354.8 |
| line_bow_ns | -1.17 | -1.55 to -0.96 |
| res_c_per_lsb | 0.335 | 0.331 to 0.338 |

The eight mismatch seeds of the line alone stay close to the nominal figures at every corner.

| line alone, seeds 1 to 8 | worst nl (% of span) | worst temperature error (C) | span (ns) | largest D(-20) (ns) |
|---|---|---|---|---|
| tt | 0.280 | 0.33 | -362.4 to -356.3 | 1265.4 |
| ss | 0.230 | 0.28 | -416.5 to -410.8 | 1578.9 |
| ff | 0.362 | 0.43 | -289.4 to -285.1 | 981.1 |

With the first cut's bench reference (benches/ibias_small.inc, one 0.35 by 118 um resistor) eight seeds at tt give a worst nonlinearity of 0.676% and a worst temperature error of 0.81 C. That reference also sets IBIAS about 1.6% higher than the 94-unit one, so `vbn` sits near 1.016 V.

The degeneration resistors make the line follow the resistor corner, so the crossings of resistors against transistors are the line's worst cases. They are kept as listed cases.

| crossing, line alone | span (ns) | bow -20 / 45 / 100 C (ns) | nl (% of span) | temperature error (C) |
|---|---|---|---|---|
| ss transistors, low resistors, 1.78 V | -348.5 | -3.50 / +3.44 / -1.17 | 0.757 | 0.90 |
| ff transistors, high resistors, 1.78 V | -335.8 | +3.24 / -3.25 / +1.88 | 0.724 | 0.87 |

Both miss the line's own 0.7% by a little, and both stay inside the specification's 1% and 2 C.

## Primed runs

Every conversion kicks `vbn` through the starving devices' gate charge. The line reset at cycle 243
cuts the last odd stage while it still discharges, 40 ns before the next launch, and the ladder keeps
about 6% of a kick into the frame after next. So the tdl, supply and model benches launch the line in
cycle 10 and in the two frames after it, reset it at the logic's cycles, and measure the third launch,
which is the first conversion the logic reports. The line's fired state at an operating point is no
substitute, because it carries no cut current.

Two priming frames at the fine step would triple the benches' CPU, so the priming frames run at
`reltol=1e-2` up to 600 ns before the measured launch, and the rest at ngspice's default tolerance,
with a 1 ns step limit throughout (tsense/interval.py, `BENCH_STEP`; the attempts are in the design
failures, section "Reported conversions"). The prime_check bench runs each temperature twice, at those
steps and at fine steps throughout (100 ps limit, default tolerance), and prints the difference of the
reported Tm. Its run, `signoff sim signoff/nelta_ilo.toml prime_check --corner tt,ss,ff` on the blocks
of commit 9768ff7 (nominal, extracted core):

| corner | -20 C | 0 C | 45 C | 90 C | 100 C | nl_pct fine / bench |
|---|---|---|---|---|---|---|
| tt | -0.105 | -0.043 | +0.008 | -0.073 | -0.022 | 0.333 / 0.320 |
| ss | -0.277 | -0.171 | +0.031 | -0.005 | -0.007 | 0.088 / 0.084 |
| ff | -0.013 | -0.134 | -0.033 | -0.139 | -0.005 | 0.313 / 0.360 |

The differences are in LSB (bench minus fine), all within the 0.3 LSB that the priming step may
move a reported conversion. A primed transient took 67 to 80 s at the bench's steps and 121 to
149 s at fine steps, three at a time with other work on the machine. In the fine runs the reported conversion's D is
longer than the first conversion's by 6.8 to 10.8 ns at tt, 15.1 to 28.7 ns at ss and 2.9 to 5.1 ns
at ff, the largest at -20 C at tt and ss and at 100 C at ff.

## Crossings

`make crossings` runs tdl, lock and startup once at the crossings of the specification's ranges (benches/crossings.toml, which adds three corners to the sensor's configuration; ss is slow and cold itself). The tdl figures of its run on commit c3e04b7's blocks (the line schematic, the oscillator core extracted):

| corner | span (ns) | nl_pct | temp_err_c | line_bow_ns | res_c_per_lsb |
|---|---|---|---|---|---|
| ss (1.78 V, resistors high) | -411.6 | 0.225 | 0.269 | +0.83 | 0.292 |
| ff at 1.78 V, resistors low | -285.5 | 0.357 | 0.428 | -1.35 | 0.420 |
| ss, resistors low, 1.78 V | -348.4 | 0.733 | 0.875 | +3.12 | 0.344 |
| ff, resistors high, 1.82 V | -331.9 | 0.569 | 0.684 | -2.53 | 0.362 |

The resistor crossings are the line's worst cases, because the degeneration follows the resistor corner while the threshold follows the MOS corner. They stay inside the specification's 1% and 2 C, and ss with low resistors misses the line's own 0.7% budget by a little, as in the line-alone runs above. The same run gave 0.717% and 0.857 C there on the blocks of commit 9581133, before the ring was redrawn.

## Running

The decks are plain ngspice and loop over their own temperatures or supplies, writing one rawfile for each (dline_temp_T.raw, dline_supply_V.raw, ibias_error_T.raw).

    signoff sim signoff/nelta_ilo.toml dline_temp --corner tt
    signoff sim signoff/nelta_ilo.toml dline_supply --corner tt
    signoff sim signoff/nelta_ilo.toml ibias_error --corner tt

The coarse priming step is checked against fine steps at every corner with

    signoff sim signoff/nelta_ilo.toml prime_check --corner tt,ss,ff
