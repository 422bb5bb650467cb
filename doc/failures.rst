Design failures
===============

Each failure met while building the first cut, with its cause and the fix. Attempts are counted per
block. A figure names the run that showed it, all on the schematic at tt unless a corner is named.

Delay line
----------

1. **Delay falls with temperature** (line, attempt 1). The plan expected the line's delay to rise with
   temperature. With the starving NMOS at V_BN near 1 V, its current falls only 5 to 12% from 0 to
   90 C, while the next stage's PMOS trips at about 1 uA, well below threshold, and carries that
   PMOS's threshold drift (about -2.3 mV/K). The delay therefore falls by about 17% from 0 to 90 C.
   No bias within the 1.0 V headroom of the cascoded source turns it round. We kept the falling
   delay: the sensor only needs a monotonic interval, and its magnitude (about 4 ns/C) gives a finer
   resolution than the plan's 1.8 ns/C. ``span_ns`` is therefore negative, and the resolution uses
   the slope's magnitude.
2. **Bow far too large** (line, attempt 2, starving L = 6 um, V_BN = 0.958 V): -8.1, +5.7 and -1.5 ns
   at -20, 45 and 100 C. Fixed by sweeping V_BN.
3. **No STOP within 2 us** (line, attempt 3, V_BN 0.70 to 0.86 V): the delay at -20 C exceeded
   1.9 us. Fixed with a higher V_BN.
4. **Bow with two bends** (line, attempt 4, starving L = 6 and 3 um): a third-order part put the -20
   and 100 C deviations on opposite sides of the chord. Fixed with a 1 by 12 um starving device.
5. **Solver scatter of about 1 ns** (line, attempt 5) in the line-alone deck with a 1 ns step,
   as large as the bow. Fixed with reltol 1e-4 there; the tdl bench's 100 ps step, forced by the ring,
   agrees with a 20 ps step within 0.06 ns.
6. **Bow of 13 ns with the real bias** (integration, attempt 6). The line had been tuned with an ideal
   copy of IBIAS. The core's idl is about 2.5% below IBIAS and its copy drifts, so V_BN rose by
   6.7 mV from 0 to 90 C, and the interval bowed by +13.1, -8.8 and +4.1 ns at -20, 45 and 100 C
   (bias_length 90 um). A scan of bias_length over 90, 94, 94.5, 95.5, 98 and 104 um with the real
   core found the smallest bow at 94.5 um (+0.61, +0.22 and +0.16 ns), which is the default now.
   The bias's temperature drift still sets the line's bow, so the corners will move it.

Bias and ring
-------------

7. **Mirror in triode** (bias, attempt 1). The PMOS mirrors were too small for pfet_01v8's gate
   voltage at 5 uA, which pushed the NMOS leg into triode. Fixed with 16/1 PMOS units, resistor-biased
   cascodes and a wider NMOS diode.
8. **State widths of 0.03 to 3.5 ns** (ring, attempt 1, starving devices at the rails, large PMOS):
   charge stored on the starving nodes made some edges far too fast. Fixed by resizing.
9. **Ring at 43 MHz** (ring, attempt 2, starving devices at the outputs): their capacitance dominated.
   The starving devices went back to the rail side, with small L = 0.5 um devices.
10. **State widths outside 1.333 +- 0.3 ns at -20 and 100 C** (ring, attempts 3 and 4). The injection
    is strong enough that p0 follows REF, so the two free stages run at their own drifting delay
    (width5 is 0.69 ns at 100 C in the lock bench). Open: a weaker injection is the next attempt.
11. **Ring broken by 2 fF** (integration). An estimated 2 fF wire load on each ring node in the analog
    top, on top of the ring's own 1 fF and the buffer input, made p2 stop swinging: at its buffer p2
    only dipped for 46 ps a cycle, and the sensor's codes were 1.1 to 1.3 LSB off. The buffers sit at
    the core's edge, so the extra load was removed and the ring's own estimate stands. The ring's
    sensitivity to a few fF is a risk for the drawn core.
12. **Lag bow far from the line's** (ring, R4 check). L(T) at -20, 0, 45, 90 and 100 C is 4.316,
    4.310, 4.308, 4.298 and 4.292 ns (lag_temp run): a bow of a few ps. The line's bow at the chosen
    bias is +0.22 ns at 45 C, with both ends also above the chord, so the signs of the two bows are not
    matched yet and the lag compensates nothing (``ratio_pct`` near 100%). Open.

Logic
-----

13. **Port name ref** is a SystemVerilog keyword. Renamed ``ref_clk``.
14. **Instance name cell** is a keyword in read_slang. Renamed.
15. **An inverter on every falling-edge flop**, because the kit has no plain negative-edge flop.
    Fixed with one shared clkinv_2.
16. **abc chose lpflow_isobufsrc.** Fixed with -dont_use on the lpflow and probe cells.
17. **No ring edge for a lag between 7 and 8 ns** with K_EDGE from 0 to 5. K_EDGE now runs from -4 to
    5, with the decode offsets computed at elaboration.
18. **Unknown code in the first whole-sensor run**: the sensor deck read an RTL build taken while the
    decode was being changed. Rebuilt; the build now runs before every signoff run.

Benches
-------

19. **Sensor deck at 280 s of CPU** against 180 s: the 20 ps print step also capped the time step.
    With a 100 ps step the deck takes 106 to 123 s.
20. **Power deck far too slow.** The synthesised logic at transistor level takes 75 to 100 s of CPU for
    100 ns, so the planned two frames would take about 1.5 hours. The power deck simulates one whole
    frame, from one START to the next, with KLU.

Corners and mismatch
--------------------

The first cut missed nonlinearity at ss and ff and the temperature error over seeds. The attempts
below were made in copies of the line-alone deck (benches/dline_temp.sp) at tt, ss and ff, with the
figures given as nonlinearity in % of span at tt / ss / ff, unless a run is named. The line's attempts go on from its six
first-cut attempts above.

21. **Mirror copy dominates the spread** (line, attempt 7, mismatch budget). The sensitivities measured at tt and
   the kit's coefficients give 7.3 ns of bow sigma at -20 C from idl's three-stage copy (2.7% of
   idl), against about 1 ns from each resistor and 0.5 ns from the line's own switches. Fixed by
   moving ``vbn`` into the bias as a tap of one res_high_po ladder carrying the bench current itself.
22. **Ladder with the first cut's line** (line, attempt 8, ``vbn`` 0.889 V): 0.088% at tt, no STOP by
   2.2 us at ss at -20 and 0 C, 0.917% at ff. The line still followed its bias point too closely.
23. **Smaller timing capacitor and shorter starving device** (line, attempt 9): 0.118 / 0.939 /
   1.067% with 0.75 of the capacitor, 1.79 / 2.83 / 0.72% with a 5 um starving device. 1.67/20 um at
   0.888 V gave 0.534 / 0.166 / 1.865%.
24. **Source degeneration** (line, attempt 10, 100 kohm of res_high_po under each 1/12 um starving
    device): the bow's sensitivity to ``vbn`` fell about four times. At 1.00 V 0.188 / 0.490 /
    0.843%. With 1.67/20 um devices and ideal ``vbn`` at 0.99 V, 0.344 / 0.497 / 0.199%, the first
    line inside 0.7% at all three corners.
25. **Sixteen stages on the ladder** (line, attempt 11): about 5 pF of gate on ``vbn`` behind
    100 kohm kept the ring's taps unsettled, so startup did not settle by 3 us with 20/20 um
    decoupling and the ring was unlocked in the lock window. Smaller even-stage devices bent the curve
    (0.99 / 1.18 / 1.46%); a 0.5/0.15 um switch moved the line by 9.2 ns over the supply range; a
    0.3 um trip PMOS gave 1.163 / 0.487 / 1.775%. Narrower starving devices either bent the curve or
    lost STOP at ss.
26. **Eight stages** (line, attempt 12, kept): timing capacitor 14/4.5 um, switch 1/0.5 um, ``vbn``
    at 1.000 V: 0.287 / 0.096 / 0.083% with the earlier decoupling, 0.241 / 0.226 / 0.171% as built,
    worst of eight seeds 0.280 / 0.230 / 0.362%. The tdl bench at tt gives 0.247% and 0.295 C, and
    0.273 to 0.392 C over eight seeds.
27. **No line bow for compensation** (line, attempt 13). The 45 C bows are -1.15, +1.24 and
    +0.12 ns at tt, ss and ff: of mixed sign and 0.1 to 1.3 ns in size. At 0.988 V all three were
    convex but tt bowed by 2.1 ns. No bias point in the scans gives the 0.25 to 0.4 ns of one sign
    that a lag could match, so the line meets nonlinearity and temperature error on its own.
28. **Flat voscn tap stops the ring at ss** (bias, attempt 2). A ratio tap for ``voscn`` at 0.768 V
    left the ring unlocked at ss at -20 and 27 C and moved the widths by up to 0.5 ns at tt. Fixed
    with a diode on a copy of a replica of the line's degenerated starving device, which follows the
    NMOS corner and roughly 1/R as the first cut's diode on an IBIAS copy did.
29. **Crossings of resistors against transistors** (line, listed). The degeneration resistors follow
    the resistor corner, so ss transistors with low resistors give 0.757% and 0.90 C and ff with high
    resistors 0.724% and 0.87 C (line alone, 1.78 V). Both miss the line's own 0.7% budget by a little
    and stay inside the specification's 1% and 2 C.

The ring's attempts go on from its first-cut attempts above. Unless a run is named, its figures come
from scratch lock decks with the first cut's bias, at twice the first cut's node estimate.

30. **Phase inverters at the first cut's ring sizes** (ring, attempt 5): locked, but the widths were
    0.44 ns off at 100 C. Resized to ``wosc=1.5 kp=2.5``; wider switches with more starving made the
    ring far too fast and no less sensitive to load.
31. **Ring stage delay not held still** (ring, attempt 6). With REF held low the free-running
    frequency falls by about 30% from -20 to 100 C at every corner (125, 112 and 89 MHz at tt),
    against +-10%. The edge after a slow falling input has to pull its PMOS switch about 1 V below
    the supply. Wider or body-tied PMOS switches, a resistor in series with the bias diode and a
    PMOS replica below the zero-TC point moved the drift around without removing it; a PMOS starving
    device next to the output held f0 within 3% but ran at 67 MHz with edges out of order when
    locked. Open: the free-running f0 budget is missed at 100 C.
32. **Weaker injection bends the lag by tens of picoseconds** (ring, attempt 7, compensation). The
    45 C lag bows at tt / ss / ff were +58 / -25 / +20 ps (vinjn 0.70 V, ``winj=1``), -44 / -35 /
    -41 ps (1.00 V, 0.42), -28 / -93 / -73 ps (0.70 V, 0.5, widths 0.45 ns off), and lock was lost
    at tt and ff at 0.645 V. The free stages set 4 ns minus 3d of detuning, which the widths cap at
    about 0.45 ns, and a lock range of +-35% needs a strength ratio near 1, so the lag swings by about
    1 ns and bows by about 0.1 ns at most. With the line's bows of mixed sign and up to 1.2 ns this
    is the third recorded attempt at compensation; the row stays open at 100.4 to 101.4%.
33. **voscn as a ratio tap** (ring, attempt 8): at tt the free-running f0 held within 8.5% over
    temperature, but the MOS corner moved it by about 30% and the ring lost lock at ss below 45 C.
    The diode on a copy stays (R16).
34. **Mismatch spreads the widths** (ring, attempt 9, eight seeds at tt, nominal load): the lag stays
    within 4.39 to 4.47 ns but one seed's widths are 1.42 ns off, because the 0.5/0.5 um bias diode
    and its voscp replica set all three stages' current and that seed moves voscn by 34 mV. A 2/2 um
    diode and replica with ``wosc=3 kp=0.5`` cut the worst seed to 0.70 ns but put the corners at 0.52
    to 0.64 ns. Open: neither sizing meets the widths at every corner and seed.
35. **Widths at ss and ff** (ring, attempt 10, lock bench with the whole core as built): 0.41 ns off at
    ss and -20 C and 0.34 ns at ff and 27 C, against 0.3 (row ``state_widths``, open). At tt 0.22 ns.

Drawn core
----------

36. **First cut's ring unlocked when extracted** (layout, attempts 1 to 3). The first drawing of the
    first cut's core passes DRC and LVS, but its p0..p2 carried 8.4 / 7.1 / 6.5 fF of wire with buses
    at 1.2 um pitch, 8.0 / 6.0 / 6.0 fF spread to 2.6 um, and 5.15 / 4.04 / 3.70 fF in a folded ring
    with equal buses. In every case p2 stopped switching on the extracted core at tt, ss and ff, while
    the same devices with the wire capacitors scaled to a quarter locked with widths of 1.26 to
    1.40 ns. The phase inverters (attempt 30) move the port wires off the ring nodes.
37. **Ring nodes too heavy for the new ring** (layout, attempts 4 to 7, the ladder bias and the ring with
    phase inverters). Three equal metal3 node buses at 0.8 um pitch gave 6.9 / 6.0 / 5.7 fF on
    n0 / n1 / n2 and no lock at any corner (p2 stayed low). Shorter wiring (switches on the inner row
    edges, one gate contact each) gave 5.2 / 4.1 / 3.9 fF and lock at tt and ff but not at ss; two
    bus tracks in the order a, c, b gave 4.95 / 3.85 / 3.30 fF with the same result, which a
    schematic with those values as lumped capacitors reproduces. The order c, a, b (kept) gives
    4.55 / 3.07 / 4.08 fF and lock at every corner, but widths 0.57 to 0.88 ns off. Open: the ring
    must be sized for the drawn load.

CI
--

38. **Power deck past its time-out** (benches, CI). With the ladder bias and the phase inverters the
    power deck takes about 29 min of CPU for one frame (1731 s in the CI run of commit 9581133), and a
    second clean-clone run ran past the bench's 30-minute time-out, so the power row gave no value. The
    time-out is now 45 minutes. The deck itself stays over its 15-minute budget (power-time in the
    pending list).

Ring for the drawn load
-----------------------

39. **Scaled ring with node capacitors, stages reading stages** (ring, attempt 11, scratch lock runs at
    4.5 and 9 fF per ring node, tt, ss and ff at -20, 27 and 100 C). Switches doubled, a 2/2 um nfet and
    pfet capacitor on each node, and the injection switches copied as dummies on n1 and n2 held the
    free-running frequency within +-3.4% over corners and temperature, but the locked widths were 0.44
    to 0.75 ns off. Between ss and ff the rise and fall edges parted (1.45 against 0.97 ns at ss, 0.98
    against 1.37 ns at ff), for two reasons found by measuring the stage currents: the 0.5 um bias
    diode's narrow-width effect inflates the wide ring NMOS by 1.3 to 2.3 times over corners while the
    PMOS copy, taken through a 0.5 um replica, keeps none of it; and each stage trips at the next starved
    stage's threshold, which moves with the corner. A weaker injection (`winj` 6) was worse (0.73 ns).
    The injection's PMOS ran at 0.42 of its NMOS current, which stretched the injected rise; raising it
    to about 1.2 cut tt to 0.21 ns and is kept.
40. **Stages read by an inverter** (ring, attempt 12, kept). Each starved node now ramps into the phase
    inverter, whose switching point stays at 0.81 to 0.91 V over the corners, and a second inverter
    drives the next stage. With the voscp replica made wide (2/0.5 um) like the ring's own NMOS, both
    copies carry the same width effect, so rise and fall stay together at every corner. With the bias
    diode made wide as well, the free-running frequency spread over ss and ff to 62 to 95 MHz, so the
    diode stays narrow on purpose: its width effect lifts voscn at ss and holds the stage delay. The
    locked widths are within 0.19 ns at 4.5 fF and 0.29 ns at 9 fF per ring node at every corner and at
    -20, 27 and 100 C (scratch run `p1`), and the free-running frequency (REF held high, injection cut)
    stays at 111 to 124 MHz with at most 1.7% drift over temperature (`free_run` bench at tt, ss, ff).
41. **Mismatch still spreads the widths** (ring of attempt 12, eight seeds at tt and 27 C, 4 fF per node,
    scratch run `sd`): the lag stays within 4.58 to 4.65 ns but the largest width error ranges from 0.18
    to 0.73 ns (seed 8). The narrow bias diode, which attempt 12 keeps for the corners, sets all three
    stages' current. Open: no state-width row samples mismatch yet.
42. **Drawn fingers move the ring's currents** (layout and ring, attempt 13). The first drawing of the
    attempt-12 ring split its starving devices into fingers (NMOS 4 x 1.75 um, PMOS 5 x 5.4 um, injection
    5 x 5.2 and 5 x 2.2 um) and its extracted widths were 0.28 / 0.35 / 0.34 ns off at tt / ss / ff,
    against 0.21 / 0.07 / 0.21 ns on the schematic. Merging the fingers back in the extracted netlist
    gave 0.14 / 0.07 / 0.22 ns, so the wiring was not the cause: the kit's models shift the threshold of
    narrow fingers more, and the schematic's single wide devices hid that. The schematic now carries
    the fingers as drawn, and the ring's units match their bias copies finger for finger (NMOS 4 x 2 um
    against the 2 um ``xmn6``, PMOS 5 x 4.8 um against 6 um ``xmp6``). On the extracted core the widths
    are within 0.23 ns with twice the extracted ring-node load at every corner and at -20, 27 and 100 C
    (``lock_load``), but 0.33 to 0.40 ns off at ff as drawn (``lock``), where the ring runs about 5%
    fast. Larger node capacitors (2.1 um) bring the drawn ff case to 0.28 ns but put the doubled load
    at ss and -20 C to 0.48 ns, so no single node capacitance meets both. Open: ``state_widths_drawn``.
43. **Ring-node wire of the new ring** (layout, attempts 8 to 11). A band layout with the stages side by
    side gave 5.07 / 4.76 / 4.73 fF on n0 / n1 / n2. Metal1 only on the middle of the switch and dummy
    strips gave 4.57 / 4.32 / 4.30 fF, and local-interconnect node strips with small gate contacts on
    the node capacitors 3.73 / 3.62 / 3.59 fF (kept). About 1.2 fF of that is the node capacitors' own
    poly ends and contacts and 0.95 fF the switch and dummy strips, so the wire itself is about 1.1 fF.
    A first layout fault (the r2 link into stage c dropped) failed LVS but left a via pad under metal3's
    minimum area, so DRC failed too; the kept fault swaps two bias-line columns and fails LVS alone.
44. **Lag bench measured before lock** (benches, lag_temp). With the ring of attempt 13 on the extracted
    core, lag_temp at ss failed with "not locked at -20 C" (158 ppm, 178 ppm on the schematic): its
    window began at 1.0 us, while the larger ring and its bias were still settling. The deck now runs to
    2.1 us and the window is 1.5 to 2.05 us, late in the run as in the lock bench (1.45 to 2.45 us).

Power deck
----------

45. **Faster power deck options move the figure** (benches, power-time). With the ring of attempt 13 on
    the extracted core, the power deck at tt took 1200 s of analysis time for one frame and gave
    349.96 uW (``signoff sim`` of the power bench at tt, two other ngspice runs beside it). A copy of the
    same deck with ``.options bypass=1`` took 843 s but gave 359.3 uW, 2.7% higher. Earlier whole-frame
    trials on an intermediate drawing (bypass with reltol 3e-3: 749 s; with a 200 ps time-step cap as
    well: 534 s) ran without a default-options run of that drawing, so they show the time saved but not
    the error. The deck keeps ngspice's defaults and power-time stays open.

Model
-----

46. **Model fitted on first conversions** (model, attempt 1). The first model bench fitted D and L on
    block transients launched once from a line held idle since power-up, as the tdl bench launches
    it. Its codes met the whole sensor's first conversion within 1 LSB at every corner, but the
    second conversion read 7, 20 and 3 LSB higher at tt, ss and ff (worst of -20, 27 and 100 C,
    ``make model`` on the blocks of commit a620303). The cause is in the circuit: every stage that
    switches kicks ``vbn`` through its starving device's gate, and the ladder (about 100 kohm behind
    ``vbn``, a few pF on it) needs about a microsecond to recover. In a scratch run of the model
    bench's sensor deck over five frames at ss and -20 C, ``vbn`` sat at 999.6 mV before the first
    launch, rose to about 1016 to 1020 mV early in each conversion and fell to 982 to 985 mV just
    before the next launch. The five conversions read 1162.2, 1181.9, 1183.05, 1183.12 and 1183.12 in
    Tm/LSB, so every conversion after the first carries the previous frame's kick and is about 1.8%
    longer at ss and -20 C, and the second already sits within 1.3 LSB of the later ones.
47. **Primed block transients** (model, attempt 2). The model bench now launches the line once in
    cycle 10, resets it from cycle 243 as the logic does and measures the next frame's launch, so the
    block runs give both the later conversions' D and the first conversion's. The model carries two
    delay cubics and takes the first one for a launch from a line that has idled for a whole frame.
    In ``make model`` (three corners of the model bench, about 1,370 s of CPU each) the model meets
    every conversion within 1 LSB at tt, ss and ff. The first conversion is 3 to 27 ns shorter than
    the later ones over the corners and temperatures (27 ns at ss and -20 C, 7 to 10 ns at tt).
    The tdl and supply benches still launch once, so their rows describe the first conversion.

Flow
----

48. **Milder Liberty views** (flow, attempt 1). The first flow timed ss_n40C_1v76 and ff_100C_1v95 as
    the views nearest the sensor's own ss and ff corners, and met (0.174 ns). At 1.8 V the kit's cells
    are slower hot than cold, so those views don't bound the range. With the kit's standard corners
    (ss_100C_1v60, ff_n40C_1v95) setup missed by 0.054 ns on coarse_a to sample_a at slow: the ring
    wire's tree came out 0.37 ns later than STOP's, because CTS put the sampler's own phase pin behind
    an extra clkbuf_16 and repair_clock_inverters copied the shared B inverter eight times.
49. **Ring wire without a tree** (flow, attempts 2 to 5). With no tree on the ring wire and no
    insertion-delay balancing the slack became +0.103 ns, limited by an input buffer on p[1]; with
    the inputs unbuffered, 0.174 ns. Keeping the one B inverter (dont_touch before
    repair_clock_inverters) and a setup margin of 0.3 ns gave 0.294 ns, and 45% utilisation 0.311 ns
    at slow with 0.2065 ns of hold at fast, which the flow keeps. The ring port then drives its ten
    loads directly through the kit clkbuf_4 at the boundary, 0.3 to 0.4 ns of slew at slow.

Reported conversions
--------------------

The rows that come from the line are now judged on the conversion that follows the logic's two
priming frames. The figures below are from scratch runs of the tdl deck (tsense/interval.py, extracted
core) at tt and 0 C and at ss and -20 C, one run at a time, not kept; the CPU times are ngspice's
analysis time with five to eight other runs on the machine.

50. **Priming frames at the fine step** (benches, attempt 1). Two priming frames at the tdl deck's
    100 ps step limit and ngspice's default tolerance took 112 s at tt, 0 C and 117 s at ss, -20 C,
    against 32 s for one launch from a settled line at tt. Over the 135 transients of the tdl bench
    that is about three times its CPU, more than CI's whole budget leaves for it. Fixed by the coarse
    priming below.
51. **Loose tolerance through both priming frames** (benches, attempt 2). With ``reltol=1e-2`` in the
    priming frames and the measured frame at the default, a 1 ns step limit throughout, the transient
    took 55 to 59 s, but the reported Tm moved by -0.27 ns at tt, 0 C (-0.21 LSB) and -0.14 ns at ss,
    -20 C. The 1 ns limit alone moves it by only -0.05 ns. With the 100 ps limit kept, the same tolerance
    moved Tm by -1.05 ns at ss, so more steps at a loose tolerance make it worse, as if each loose
    step left a little charge on ``vbn``. A loose truncation tolerance
    instead (``trtol`` 20 or 50, default ``reltol``) moved Tm by -0.32 ns, and ``reltol=3e-3`` by -0.32 ns.
    Switching to the fine tolerance 45 ns before the measured launch (across the line reset, where the
    kick is cut) did not help (-0.27 ns), nor 300 ns before it (-0.28 ns).
52. **Fine from 600 ns before the measured launch** (benches, attempt 3, kept). The priming frames run
    at ``reltol=1e-2`` up to 600 ns before the measured launch, which covers the end of the last
    odd stage's discharge, and everything after at the default tolerance, with a 1 ns step limit
    throughout. At tt, 0 C Tm moved by -0.057 ns (66 s); with the whole last priming frame fine,
    by -0.05 ns (78 s). The prime_check bench compares the bench's steps with fine steps throughout at
    all five temperatures of every corner (Delay line notes, section "Primed runs").
53. **Whole-sensor decks at XSPICE's trtol** (benches, wake and sensor). Any XSPICE device makes
    ngspice lower ``trtol`` from 7 to 1 for the whole circuit, so the whole-sensor decks cost about
    0.06 s of CPU per simulated ns against 0.025 s for the line-plus-ring deck; about four fifths of
    that is the lower ``trtol``. In scratch runs of the sensor deck at tt, ``set xtrtol=7`` halved the
    CPU (140 against 331 to 348 s) but read the reported Tm 0.09, 0.52 and 0.20 ns longer at 27, -20
    and 100 C, and 7 in the priming frames alone flipped one code at -20 C (937/936 against 937/937).
    The wake figure is the difference of two frames of one run: in
    ``signoff sim signoff/nelta_ilo.toml wake --corner tt`` at 7 it read 0.0146, 0.0095 and 0.0010 LSB
    at -20, 27 and 100 C in 300 to 306 s, against 0.0007, 0.0077 and 0.0024 LSB in 563 to 582 s at 1.
    The first whole CI run of this change (commit 8da14e7, stopped after 24 minutes) had the
    sensor deck at 1 and the model bench at tt, ss and ff read its sensor runs 0.65, 0.48 and 0.42 LSB
    away from the model, whose fit comes from the line-plus-ring runs at 7, and by its progress it was
    heading for about 67 minutes. Both whole-sensor decks therefore run at 7 throughout, the line-plus-ring
    benches' own value. The function rows compare each code with the Tm of the same run, so the
    tolerance moves both together. Note that every bench's Tm may sit a few tenths of a nanosecond long
    against a run at trtol 1, as the sensor deck's did.
54. **CI over its hour** (CI, ci-time). The whole ``.ci/run`` on a fresh clone of commit 56609ed,
    with both whole-sensor decks at trtol 7 and the model bench's sensor runs ended after the first
    reported conversion, took 71.5 minutes on 8 cores (ngspice's analysis time, which is wall time
    under load, summed to about 515 minutes: tdl 12,671 s, model 4,949 s, wake 3,456 s, sensor
    2,436 s, power 2,220 s, startup about 2,080 s, supply 1,086 s, the planted faults 882 s). The model bench's three corners took 934 to 987 s of CPU each against
    1,355 to 1,405 s in the run of commit 8da14e7. The sign-off's spec runs took 3,567 s and the faults
    another 580 s at the end, most of it the planted line fault's five serial tdl transients at each
    corner, after the last wake run. Open: a smaller kick that allows one priming frame, the line
    fault on a shorter row, and the wake runs started earlier.
55. **CI back under its hour** (CI, ci-time, kept). The first ten minutes of that run had about 14
    ngspice processes on the 8 cores, because the model bench ran three simulations at a time for
    each corner; a tdl transient there took 200 to 230 s against 92 s alone. The pool was meant for a
    bench that came late in the run, and the lock now starts it first, so the model bench runs one
    simulation at a time. The wake runs started after every locked row's runs and ran nine transients
    of 17.9 us beside the sensor's twelve of 8 us; the sensor deck is now the wake deck, so the
    function rows, the conversion rate and the wake row read the same twelve runs. The planted line
    fault reran the tdl bench's five serial transients at each corner after the last row (580 s);
    it now fails the own row line_span on the line alone (8 s a corner), a 150 ns floor on the line's
    drop from 0 to 90 C that the 0.8 C/LSB resolution needs. The unit tests run beside the sign-off
    instead of before it. The clean-clone ``.ci/run`` of commit 8af141c took 50.9 minutes (spec runs
    2,988 s, faults 26 s) with the same figures as before, except the function rows, which now judge
    the first reported conversion after ``en`` rises and the fifth frame (0.43 LSB worst against
    0.40). Analysis time summed to about 394 minutes: tdl 11,531 s, sensor 3,955 s, model 2,667 s
    (2,451 s of CPU by its own count against 2,884 s before), power 1,800 s, startup about 1,730 s,
    supply 957 s, lock and lock_load about 640 s, free_run about 170 s. The 45-minute aim is missed.
    One priming frame would save about a quarter of each tdl transient (its two priming frames took
    41.8 of 91.7 s at tt and -20 C in a scratch run alone), but no smaller kick was tried.

Off state
---------

The off state (``aen``, the bias's power-down, REF gated at the IP's input, the logic's wake and
clear) adds the figures below. Scratch runs are ``signoff sim`` runs on the extracted core at commit
885c29c, five to eight runs on the machine at once, not kept.

56. **Wake too short for the code** (logic, WAKE_CYCLES, attempt 1). A wake of 64 cycles (0.51 us)
    left the first reported Tm 0.354 LSB off the fifth frame's at ss and -20 C in a scratch sensor run
    of an earlier cut: the bias (its slowest node ``vinjp``, item 57) was still settling when the
    priming frames ran.
    A band on ``vbn`` would not have shown it, since 0.5 LSB is 1 to 2 mV of ``vbn``. Fixed by
    setting WAKE_CYCLES from the wake row's figure with margin: with 200 cycles (1.6 us) the same
    corner reads 0.060 LSB (``signoff sim signoff/nelta_ilo.toml sensor --corner ss --at temp=-20``)
    and ff at 100 C 0.012 LSB, and ``en`` to the first ``valid`` is 7.57 us against 10.
57. **Bias start above its 1.6 us aim** (bias, open). The plan aims the bias start at 1.6 us at ss
    so that the wake, which goes through the same settling, has room. With the power-down devices the
    startup bench reads 1.869 us worst (ss, 100 C, IBIAS arriving late, against 1.94 before them), and
    0.597 us with IBIAS early; the slowest node is ``vinjp``, which settles through the ladder after
    IBIAS arrives. The limit of 2 us is met, and the wake row reads the code itself after the wake
    and the priming frames (item 56), so the aim stays open on the pending list.
58. **Smoke test's first launch one edge off** (tests). The first cut of the d_cosim smoke test for
    the wake counted the first launch one reference edge off the logic's, so it failed on a correct
    run.
    Its index is now ``wake + LAUNCH_AFTER_WAKE``, the edge the logic's own notes give.
59. **Power deck through the product's wake past its time-out** (benches, power). With the off state
    the power deck first ran the logic's full 200-cycle wake and then the frame, 3.672 us in all. Its
    ``signoff sim`` run at tt did not finish in its 45 minutes (the first 16 of them beside six other
    runs), against 1200 s for one frame before; in CI, where the power deck ran 1,800 s under load,
    it could not have finished. The deck now takes the same logic built with a 16-cycle wake
    (``make rtl`` writes it to build/rtl_power; 255 kit cells against the product's 265), runs the
    analog top and the logic on two sources of the one rail, and measures the frame as before. Its
    first run let the logic's ``aen`` wake the analog from off, so the frame ran on a bias still
    settling: over the frame's first 1.58 us the analog top drew 195 uW against the sensor deck's 260
    for a reported frame, and ngspice stopped at 1.792 us on a time step too small at node ``aen``
    after 1806 s. The deck now holds the analog top on from its operating point, as the deck before
    the off state did, and the logic's ``aen`` drives a kit buf_2 of its own. The
    energy of a single conversion is then put together from two benches: the analog top's from the
    sensor deck, which wakes for the full 200 cycles, and the logic's from the power deck, its wake
    power scaled to 200 cycles.
60. **Held-on power deck stopped on a time step** (benches, power). The deck of item 59, with the
    analog top held on, stopped at 20 ns (the release of ``rst_n``) on a time step too small at node
    ``aen`` with ngspice's default maximum step, the 100 ps print step. Four variants ran as
    ``signoff sim`` runs at tt at commit ef692ab, five at once on the machine: a maximum step of 1 ns
    gave 371.04 uW in 2,407 s of analysis time and one of 200 ps 370.30 uW in 2,343 s, with 20,857 and
    22,439 time points; the gear method with the default step had not finished in the 45-minute
    time-out, and with 200 ps and 1 ns it was stopped unfinished after 36 minutes. The deck takes the
    200 ps step, and its time-out is 55 minutes, since its 2,343 s alone would leave the 45 minutes
    little room under the load of CI. In the clean-clone CI run of commit 7f8c01c the deck read the
    same 370.3 uW in 2,529 s, and the whole run took 48.6 minutes. The time of the deck is on the
    pending list.

Power with extracted kit cells
------------------------------

The power and standby benches simulated the kit's standard cells (the logic and the analog top's
boundary cells) from the kit's plain SPICE netlists, which have no junction areas and no wiring, and
the synthesised logic had no wire load. The figures below are ``signoff sim`` runs at tt with every
kit cell extracted from its layout (capacitance only), four to fourteen runs on the machine at once.

61. **Power over the limit once the kit cells are extracted** (logic, power, attempt 1). With every
    kit cell extracted and each logic net loaded by the wire estimate, the logic of commit 9356610
    drew 565.5 uW in the power deck (analog top 299.4, logic 266.2) against the limit of 500, where
    the plain netlists had given 370.3. OpenSTA with the tt Liberty, on the same logic and one frame
    of activity from an Icarus bench, put 89% of the logic's 224 uW in its flops: each flop clocked
    at 125 MHz costs about 5 uW whatever its data does, and 30 were clocked in every cycle (the two
    8-bit ring copies of the count and 14 REF registers). The mend clocks fewer of them. The ring
    copies hold the count's three low bits, and a REF register takes the whole count once, on the
    edge where the stop flag has crossed into the REF domain, which places n exactly; the counter's
    five high bits are clocked only when its low bits wrap; and the copies' clock is gated off from
    just after STOP to the line reset. OpenSTA then gives 140 uW for the same frame, and the power
    deck 455.8 uW (analog top 277.1, logic 178.7), with the phase and STOP buffers of item 64. The
    clean-clone CI run of commit 6713752 read the same 455.8 uW, in 1,867 s of analysis time.
62. **Standby's operating point with KLU** (benches, standby). With the kit cells extracted, KLU
    found the off state's operating-point matrix singular at every gmin and source step, and the
    transient operating point that ngspice falls back to ran past the bench's 30-minute time-out.
    The deck now uses Sparse, which finds the operating point at once (about 200 s in all).
63. **Power deck stopped by KLU** (benches, power). The power deck of the mended logic failed its
    operating point with KLU. More operating-point iterations and gmin steps found one, but the
    transient stopped at 3.4 ns on a time step too small, and so did a run with 100 iterations at
    14 ns. Sparse ran, 1.7 times slower than KLU, which would take the deck far past its time-out. A
    relative pivot tolerance of 0.1 for KLU (``pivrel``; ngspice's default is 1e-3) finds the
    operating point and runs 300 ns in 401 s against Sparse's 688 s, so the deck keeps KLU with it.
64. **State widths with extracted boundary buffers** (analog top, state_widths). With the kit cells
    extracted, the lock_load bench (ring-node load doubled) read 0.311 ns at ss and -20 C against
    0.3, where the plain cells gave 0.240: the state between p2's rise and p0's fall narrowed from
    1.093 to 1.023 ns. Plain phase buffers with an extracted REF buffer gave 0.276, and extracted
    phase buffers with a plain REF buffer 0.301, so most of it is the phase buffers turning p0's
    slow edge into a shifted threshold crossing. Other kit cells for the three phase buffers gave
    0.343 (clkbuf_2), 0.335 (clkbuf_1), 0.336 (buf_1), 0.283 (buf_4), 0.438 (clkbuf_8) and 0.264
    (buf_2). p0, p1, p2 and STOP now go through buf_2 (STOP keeps the phases' buffer type), and the
    flow's constraints drive those ports from a buf_2.
65. **Off with REF running over its budget** (off state, standby_ref_running, open). With the kit
    cells extracted and the logic's wire estimate, the whole IP off with REF running draws 28.5 uW
    at tt against the project's own 20 uW (24.6 uW without the wire estimate). What is clocked while
    off is unchanged: REF into the analog top's clock gate and the clkbuf_1 of ``ref_sync``, and on
    ``ref_sync`` the two flops of the ``en`` synchroniser and the sequencer's clock gate. The row
    stays open on the pending list with no circuit change, and so does the planted fault
    tests/faults/ref_gate_open.patch, whose row already fails without it. The clean-clone CI run of
    commit 6713752 read 28.48 uW, and ``signoff sim`` runs of the standby bench after it 27.34 uW at
    ss and 31.87 uW at ff.
