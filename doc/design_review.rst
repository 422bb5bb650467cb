Design review
=============

Each finding below comes from concrete cases worked through the plan on paper, before any design
work: its failing case, its severity, the fix that went into the design, and the test or run that now
covers it. Findings 9 to 11 come from a second reading of the plan and the specification, R12 to R16 from a reading of the first cut's circuits and figures, R17 to R20 from a reading of the circuits, waveforms and figures after every row was built, and 21 from a power run with the kit cells extracted. A run named here is a bench of ``signoff/nelta_ilo.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With a fixed bench current, the line's gate voltage follows the res_high_po sheet corner
       (about 115 mV at 0.8 V), so ss with high resistors becomes the fastest line and the delay spread
       reaches sevenfold.
     - serious
     - IBIAS is the MCU's resistor-referred current (1.20 V across a res_high_po) and every gate
       voltage is a copy of it in a res_high_po, so the line's V_BN and vinjn are resistor ratios.
     - tdl at tt, ss and ff in every sign-off run (``span_ns``, row resolution on ``res_c_per_lsb``,
       on reported conversions); the line alone on the bias at tt, ss and ff (own row line_span,
       at least 150 ns); and the tdl runs of ``make crossings`` at the resistor-against-MOS
       crossings (Delay line notes, section "Crossings").
   * - R2
     - Plain mirrors move the line's current by about 0.4% for 1.78 to 1.82 V, which the starving
       device multiplies into about 25 C of code movement.
     - serious
     - No mirror in the line's bias: ``vbn`` is a tap of the resistor ladder that carries IBIAS itself,
       the starving devices are 20 um long with 100 kohm of degeneration, and the bench IBIAS has
       50 Mohm of output resistance.
     - supply bench (row supply_shift, ``shift_c`` on reported conversions at every corner);
       bias_supply bench (own row vbn_supply, ``vbn_change_pct``).
   * - R3
     - At ss and -20 C a 0.6 ns lag puts register A's clock on top of the counter's change, so the code
       steps by 6 LSB and A can go metastable.
     - serious
     - Register A is clocked on the ring edge that lands 2.0 to 7.0 ns after REF (``K_EDGE`` in the
       RTL). The lock bench prints the lag's range.
     - lock bench (``lag_min_ns``, ``lag_max_ns``); own rows ``capture_early`` and ``capture_late`` on
       tdl; the logic bench around the model with register A's capture swept over 2 to 7 ns in 101
       steps (row ``logic_bench``); the flow's SDC gives the ring clock REF's period and a 2.0 to 7.0 ns
       source latency, timed at ss_100C_1v60 and ff_n40C_1v95 with a 5% derate (row ``flow_slack``).
   * - R4
     - The locking phase alone gives 0.5 to 1 ns of bow, far less than the line bow the plan allowed.
     - serious
     - The lag's curvature comes mainly from the starved injection inverter's own delay, biased from
       the voltage-defined vinjn. Line bow at most 1.3 ns and of one sign, lag bow 0.75 to 1.25 times
       the line's.
     - tdl (``line_bow_ns``, ``lag_bow_ns``, ``ratio_pct``); lag_temp run for L(T) at five temperatures.
   * - R5
     - Judged against floor(Tm/LSB), a 0.1 ns skew between boundary cells gives an error of -1.05 LSB.
     - serious
     - The function figure is judged at the code's centre, max abs(code + 0.5 - Tm/LSB); STOP and the
       three phases go through the same kit buffer type; state widths printed.
     - sensor bench (``code_err_lsb``); lock bench state widths; ``tests/test_measure.py`` codes at
       known offsets.
   * - R6
     - 250 cycles of 8 ns give exactly 500.0 kS/s, so picoseconds of bridge timing decide the rate row.
     - serious
     - 248-cycle frame (504.0 kS/s).
     - sensor bench (``rate_ksps``).
   * - R7
     - About 40 flops clocked at 125 MHz use 230 to 300 uW, over the logic budget.
     - serious
     - Once-a-frame registers are clock-gated with sky130_fd_sc_hd__dlclkp; budget 250 uW for logic
       and 400 uW in all.
     - power bench (``total_uw``), logic as extracted kit cells at transistor level with the wire
       estimate.
   * - R8
     - A lag bow of 1.4 times the line's, with the plain line's scaling, can leave a ratio of 40.6%.
     - minor
     - Lag bow tolerance narrowed to 0.75 to 1.25 times the line's.
     - tdl (``ratio_pct``).
   * - 9
     - The nonlinearity row is judged on the schematic core, so a drawn ring that is 10% slower could
       move the locking phase by 0.37 ns with temperature while every row passes.
     - serious
     - Once the core is drawn, tdl must simulate the extracted core netlist of the same run at every
       corner and fail without it.
     - tdl on the extracted core: the sensor's configuration gives core its layout key, so every bench
       simulates the core extracted by the same run, and tdl prints the core netlist's source and fails
       on a schematic core (unit tests in ``tests/test_tdl.py``).
   * - 10
     - A reset in mid-conversion left the launched edge in the line, and the next frame took it as STOP
       (a code near 420 instead of 1350, with valid set).
     - serious
     - During reset and while en is low, lrst is held high and START low; after release the logic starts
       with the line-reset cycles, with the seen flag cleared and no valid strobe.
     - Icarus self-check in ``tb/`` (reset and en dropped in mid-frame); the logic bench around the
       model, with 56 drops of rst_n or en inside a frame and every output checked for X or Z from
       reset through the first frame (rows ``logic_bench`` and ``logic_reset``).
   * - 11
     - No run checked register A's capture window with mismatch, so a seed could shorten the lag by
       1.3 ns and put A's capture on the counter's change.
     - serious
     - Every tdl run, mismatch seeds included, measures edge K_EDGE's time after REF at the logic clock.
     - own rows ``capture_early`` and ``capture_late`` on tdl, eight seeds at every corner.
   * - R12
     - A line bow of 0.8 ns at ss against the lag's 0.3 to 0.5 ns of bow leaves 37.5 to 62.5% of it,
       and at tt a 0.20 ns line bow with a 0.30 ns lag bow leaves 50%.
     - serious
     - Line bow 0.25 to 0.4 ns of one sign at every corner and seed, and the lag within 0.1 ns of it.
       Neither part reaches that: in the clean-clone CI run of commit c3e04b7 the line's 45 C bows are
       -1.31, +0.83 and -0.33 ns at tt, ss and ff, and the locked lag bows by -0.009 to +0.020 ns. Compensation stays open with its record
       in the design failures, and the line meets nonlinearity and temperature error on its own.
     - tdl (``line_bow_ns``, ``lag_bow_ns``, ``ratio_pct``) at tt, ss and ff and eight seeds.
   * - R13
     - 1 mV of ``vbn`` drift from 0 to 90 C moves the bow by about 1 ns, and 1 mV of mismatch gives
       about 0.25 ns of bow sigma.
     - serious
     - Mismatch budget by device group first (line notes): idl's mirror copy gave 7.3 ns of bow sigma
       at -20 C. ``vbn`` is now a tap of one res_high_po ladder carrying IBIAS itself, and 100 kohm of
       source degeneration under each starving device cuts the bow's sensitivity to ``vbn`` from 0.30
       to 0.09 ns/mV at -20 C.
     - Mismatch budget in the line notes; tdl over eight seeds at every corner (``temp_err_c``).
   * - R14
     - The bench's 0.35 by 118 um reference resistor varies by about 0.3% a seed, several mV of
       ``vbn`` however wide the IP's resistor is.
     - serious
     - The bench reference is 94 units of the ladder's own 2.85 by 10 um unit (0.04% a seed). The
       first cut's source stays as a listed case. A 1% IBIAS change after trim reads 9.2 C off at 27 C
       (tt), so the datasheet asks IBIAS to hold within about 0.01% from trim to use (datasheet, section
       "IBIAS").
     - ibias_error bench (``ibias_err_c``); the listed small-source run in the line notes (worst of
       eight seeds 0.81 C, line alone, tt).
   * - R15
     - 20 to 40 um of port wire adds 2 to 4 fF to each ring node of the drawn core, and the first
       cut's ring lost p2 at 2 fF more.
     - serious
     - One phase inverter per ring node inside ``ilo``, the ports on their outputs. Each stage now ramps
       into about 40 fF, most of it two 2/2 um MOS capacitors, and is read by an inverter, so a doubled
       ring-node wire moves the stage delay by about 7%. The drawn core puts 3.6 to 3.75 fF on n0..n2.
       With that load doubled the widths stay within 0.23 ns at every corner and temperature; as drawn,
       ff reaches 0.40 ns (open, ``state_widths_drawn``).
     - own rows ``state_widths`` (``lock_load``, the extracted core with its ring-node load doubled) and
       ``state_widths_drawn`` (``lock`` on the extracted core); the core's own configuration with its
       lock row on the extracted core.
   * - R16
     - ``voscn`` from a diode on an IBIAS copy follows 1/R, so the resistor corner detunes the ring
       by -16 to +20% and moves L by about 0.8 ns.
     - serious
     - A ratio tap for ``voscn`` left the ring unlocked at ss below 45 C, so ``voscn`` stays a diode
       fed by a copy of a replica of the line's starving device. With the redrawn ring on the extracted
       core, register A's capture spans 4.49 to 4.76 ns over tt, ss, ff and eight seeds each (clean-clone
       CI run of commit c3e04b7); the crossings were not run again on this ring.
     - own rows ``capture_early`` and ``capture_late`` over eight seeds at every corner; the
       crossings run (make crossings).
   * - R17
     - ss, -20 C: five frames from a settled line read 1162.2, 1181.9, 1183.05, 1183.12 and 1183.12
       LSB, so a first reported code after one priming frame is 1.2 LSB short of the steady code, and
       a trim taken in continuous mode is off by about 0.36 C for single conversions.
     - serious
     - Two priming frames (``PRIME_FRAMES`` in the RTL) after reset and after every rise of ``en``:
       they convert but raise no ``valid``. The first reported conversion is the third.
     - row wake (sensor bench: the analog off from the start, ``en`` raised, and the first reported Tm
       against the fifth frame's at every corner and at -20, 27 and 100 C, at most 0.5 LSB), with the
       wake and priming frames before it. The logic bench checks that no ``valid`` comes in a priming
       frame and that the first one comes on the 947th edge after the release or the rise of ``en``.
   * - R18
     - ss, -20 C: the last odd stage still discharges when the reset cuts it at cycle 243, and that cut
       current is the kick. A tdl bench launched from the line's fired state at an operating point
       cuts nothing and reads close to the first conversion, 15 to 29 ns short at ss and 3 to 5 ns at ff.
     - serious
     - The tdl, supply and model benches prime in the same transient: two frames launched and reset at
       the logic's cycles before the measured one, at a loose tolerance up to 600 ns before the
       measured launch. The sensor deck runs through the logic's own priming frames.
     - rows nonlinearity, temp_error, resolution, supply_shift, function_typ, function_corners and
       model_agreement, all on reported conversions; the prime_check bench's recorded run against
       fine steps at five temperatures and every corner, 0.28 LSB worst (Delay line notes, section
       "Primed runs"); CI's wall time, 51.4 minutes against 60 in the clean-clone CI run of commit
       6713752.
   * - R19
     - tt, ``en`` low with REF running: the bias, the ring and 14 flops on the ungated reference keep
       drawing 75 to 100 uW against a 5 uW off budget.
     - serious
     - An off state. ``en`` low clears the line and drops ``aen`` (a REF-domain register through a
       buf_2, also an output for the MCU's IBIAS source). Off, a series switch steers IBIAS away from
       the ladder at the pin, a clamp holds the pin, the ladder's top is pulled to vss so every tap
       falls through the ladder, each ring node and the injection and oscillator biases are parked at
       a rail, and REF stops at a dlclkp_1 ahead of the clkbuf_4, so only the two flops of the ``en``
       synchroniser are clocked. ``en`` high raises ``aen``, waits ``WAKE_CYCLES`` (200, set from the
       wake row's code figure) and runs the two priming frames before the first report.
     - rows standby_analog (analog supply current off, tt), standby_ref_running and standby_ref_stopped
       (the whole IP with the logic as extracted kit cells, at tt only), ibias_pin_off (every corner at -20, 27
       and 100 C, which also runs the analog current there), wake and wake_time (the sensor deck wakes
       from an analog that was off from the start, every corner at -20, 27 and 100 C); the planted fault
       tests/faults/ref_gate_open.patch, which row standby_ref_running must catch (pending while that
       row misses); the logic bench
       checks ``aen``, the clear and that no ``ref_clk``, STOP or ring phase moves while off, with
       ``en`` and ``rst_n`` dropped during the wake. The whole IP off was run at ss and ff only in
       ``signoff sim`` runs outside CI (datasheet, section "Off state"). In the clean-clone CI run of commit 6713752 the
       analog top off draws 3.95 nA, the whole IP 28.48 uW with REF running (over the project's own
       20 uW, pending) and 0.0152 uW with it stopped (tt), the pin stays at most 0.113 V, and the wake
       reads 0.171 LSB worst with the first ``valid`` 7.57 us after ``en``.
   * - R20
     - tt, single conversion: the MCU drops ``en`` on ``valid``, ``code`` and ``ovf`` were cleared two
       cycles later, and a read 16 ns on gave code 0, about 293 C after trim.
     - serious
     - ``code`` and ``ovf`` are loaded only in reported frames, held through ``en`` low and the priming
       frames, and cleared only by ``rst_n``. ``en`` falling on the cycle before the load stops the
       launch and the load together, so no runt ``valid`` and no code without one.
     - logic bench (row logic_bench): ``en`` dropped in the ``valid`` cycle and up to three cycles
       after, ``code`` read a frame and two frames later, ``en`` pulses shorter than a frame, drops
       inside the priming frames; the reset test (row logic_reset); the planted fault
       tests/faults/code_cleared_by_enable.patch, which that row must catch; the sensor bench reads
       ``code`` held at 0 on transistors from the release of ``rst_n`` through the wake and the
       priming frames to the first ``valid``.
   * - 21
     - tt, converting, extracted kit cells, wire-loaded logic nets: 565.5 uW against 500.
     - serious
     - Ring copies hold three count bits; counter high bits and copies clock only when needed.
     - power row, extracted kit cells: 455.8 uW in CI run 6713752.
