# nelta-ilo

nelta-ilo is a time-domain temperature sensor IP for a general-purpose MCU on SKY130. It runs from the
MCU's analog rail (1.78 to 1.82 V) on nfet_01v8 and pfet_01v8, over -20 to 100 C, and returns an 11-bit
count at 504 kS/s. A current-starved inverter line turns temperature into delay. The delay is counted in
sixths of the 8 ns reference period, taken from a three-stage ring injection-locked to the 125 MHz
reference, so one LSB is 1.333 ns. Firmware trims the count with a two-point fit at 0 and 90 C.

The ring lags the reference by L, and because the fine grid is the ring's, the count measures the
interval Tm = D - L, where D is the line's delay from the launch edge to STOP. The lag's own bend with
temperature was meant to cancel the line's, after the ILO-linearized time-domain temperature sensor
paper (section II). Locked to a 125 MHz reference the lag bends by less than 0.1 ns, so the line is
made straight on its own: its starving devices carry source degeneration and their gate bias `vbn` is
a tap of one resistor ladder that carries the bench current itself, with no mirror in its path.

```
 IBIAS 10 uA --> bias (ladder, power-down) --vinjn vinjp voscn voscp--> ilo (injection + 3-stage ring + phase inverters) --p0 p1 p2--+
                  | vbn (ladder tap)     ^ aen           ^ REF, gated by aen                                                         |
                  v                      |               |                                                                           v
 START --> dline (8 degenerated starved stages, reset) --> outbuf --STOP--> logic: en synchroniser and sequencer (aen, wake, clear),
   ^  RST                                                                          sampler, decode, counter, frame, code[10:0]
   +------------------------------- logic (REF domain) <---------------------------+
```

`en` high wakes the analog (`aen`, also an output for the MCU's IBIAS source), waits 200 cycles, runs
two priming frames and then reports every frame; `en` low clears the line, powers the bias and the ring
down and stops the reference at the IP's input, so only the `en` synchroniser stays clocked.

The core (`core` = `ilo` + `bias`) is the drawn block (layout/core.tcl). The line and the output
inverter stay schematic. The boundary cells and the conversion logic, synthesised to sky130_fd_sc_hd,
are kit cells, simulated from the kit's extracted cell layouts (capacitance only), and the logic's nets
carry an estimated wire load.

## Results

Every figure below is from the `signoff run signoff/nelta_ilo.toml` inside `.ci/run` on a fresh clone of
commit 6713752, which ended SIGNOFF OPEN (28 of 31 spec items, 4 of 5 planted faults) beside SIGNOFF
PASS for the drawn core, in 51.4 minutes on 8 cores. Every row that comes from the line is judged on a
reported conversion, the one that follows the logic's two priming frames (see "Priming frames" below).
Every bench that holds the oscillator core simulates its extraction from the drawn layout (capacitance
only), and every kit cell a bench holds (the boundary cells, and the synthesised logic in the power
and standby benches) its extracted cell layout; the line and the output inverter are schematic. Signoff's own table labels
these figures "on the schematic", though most of its run folders hold the extracted core. vbn_supply
simulates the schematic bias alone and line_span the schematic line on it. The sensor runs start with the analog off
and raise `en`; the function rows judge the two conversions that run at the fine tolerance there (the
first reported one after the wake and the priming frames, and the fifth frame), and the wake row
compares the two. The limits are the specification's, and each unmet row stands in
`signoff/pending`. Mismatch rows use eight fixed seeds at tt, ss (1.78 V, -20 C, high resistors) and
ff (1.82 V, 100 C, low resistors). The datasheet (doc/datasheet.md) gives the same figures with the
pins, timing, IBIAS, noise, power split and area.

| row | limit | result | corner | netlist | status |
|---|---|---|---|---|---|
| function_typ: abs(code + 0.5 - Tm/LSB) | at most 1 LSB | 0.51, 0.30, 0.17 at -20, 27, 100 C | tt | extracted core | met |
| function_corners | at most 1 LSB | 0.05 to 0.42 / 0.005 to 0.09 | ss / ff | extracted core | met |
| conversion_rate | at least 500 kS/s | 504.03 | every corner | extracted core | met |
| nonlinearity | at most 1% of span | 0.318 / 0.076 / 0.353 | tt / ss / ff | extracted core | met |
| compensation | at most 40% | 100.0 / 101.4 / 100.6 | tt / ss / ff | extracted core | unmet; analysis and three recorded attempts show it out of reach |
| temp_error, 8 seeds (stretch 1 C) | within 2 C | worst 0.494 (0.467 at tt, 0.122 at ss) | ff, seed 4 | extracted core | met, stretch met |
| resolution | at most 0.8 C/LSB | 0.334 / 0.285 / 0.424 | tt / ss / ff | extracted core | met |
| supply_shift (stretch 3 C) | at most 8 C | 1.09 / 1.37 / 2.56 | tt / ss / ff | extracted core | met, stretch met |
| power | at most 500 uW | 455.8 (analog top 277.1, logic 178.7) | tt | extracted core, logic as extracted kit cells with wire estimate | met |
| ring_lock | at most 100 ppm | worst 11.4 | ss, 27 C | extracted core | met |
| bias_start, IBIAS before and after VDDA | at most 2 us | worst 1.87 | ss, 100 C, IBIAS late | extracted core | met |
| model_agreement, every reported conversion | at most 1 LSB | 0 / 0 / 0 (Tm within 0.23 / 0.23 / 0.15 LSB) | tt / ss / ff | model against extracted core | met |
| logic_bench, around the model | 0 failures | 0 | one run | RTL and model in Icarus | met |
| logic_reset | 0 unknown outputs | 0 | one run | RTL and model in Icarus | met |
| flow_slack, setup and hold, 5% derate | at least 0 ns | 0.164 (hold at fast; setup 0.332 at slow) | ss_100C_1v60, ff_n40C_1v95 | routed logic | met |
| flow_routed: router DRC, opens, antennas | 0 | 0 | one run | routed logic | met |
| wake: first reported Tm after a wake from off against the fifth frame's (own row) | at most 0.5 LSB | worst 0.171 (ss, -20 C) | every corner at -20, 27, 100 C | extracted core | met |
| wake_time: `en` to the first `valid` after a wake from off (own row) | at most 10 us | 7.571 to 7.572 us | every corner at -20, 27, 100 C | extracted core | met |
| standby_analog: the analog top off, IBIAS source off, REF stopped (own row) | at most 100 nA | 3.95 nA (printed, not judged: 0.18 to 25.7 nA at ss, 2.7 to 1017 nA at ff, 154 nA at tt and 100 C) | tt | extracted core | met |
| standby_ref_running: the whole IP off, REF running (own row) | at most 20 uW | 28.48 | tt | extracted core, logic as extracted kit cells with wire estimate | unmet; the limit is the project's own, and no circuit change is made for it |
| standby_ref_stopped: the whole IP off, REF stopped (own row) | at most 1 uW | 0.0152 | tt | extracted core, logic as extracted kit cells with wire estimate | met |
| ibias_pin_off: the IBIAS pin while off with the source still on (own row) | at most 1.3 V | worst 0.113 (ff, 100 C) | every corner at -20, 27, 100 C | extracted core | met |
| capture_early / capture_late (own rows) | 2.0 to 7.0 ns | 4.49 to 4.88 ns over every seed | ff / ss | extracted core | met |
| state_widths, twice the extracted ring-node load (own row) | at most 0.3 ns | worst 0.264 | ss, -20 C | extracted core, load doubled | met |
| state_widths_drawn, load as drawn (own row) | at most 0.3 ns | worst 0.35 | ff, 100 C | extracted core | unmet at ff |
| free_f0_low / free_f0_high, REF held, injection cut (own rows) | 100 to 150 MHz | 110.8 to 127.1 MHz | ss / ff | extracted core | met |
| free_f0_drift over -20 to 100 C (own row) | at most 10% | worst 1.5 | ss | extracted core | met |
| vbn_supply (own row) | at most 0.05% | 3.9e-4 % worst | ss | schematic bias | met |
| line_span: the line alone, delay at 0 C less delay at 90 C (own row) | at least 150 ns | 358 / 413 / 286 | tt / ss / ff | schematic line and bias | met |

In the same run the reported interval falls from 1249 ns at -20 C to 771 ns at 100 C at tt, about
-4.0 ns/C (spans over 0 to 90 C of -360, -421 and -283 ns at tt, ss and ff). The line's own bow at 45 C
is -1.53, +0.25 and -0.72 ns at tt, ss and ff, and the locked lag (4.82 to 5.26 ns) bends by at most
0.02 ns, so the ring compensates nothing and the line is straight enough on its own. The model's
continuous Tm sits within 0.23 LSB of the transistors' at every corner, against an aim of 0.3. At tt and
-20 C the first reported conversion and the fifth frame both read code 937 for a Tm of 936.99 LSB, so
function_typ reads 0.51 LSB there.

### Priming frames

Every conversion kicks the line's bias `vbn`, and the ladder behind it keeps about 6% of a kick into
the frame after next, so a conversion launched from a settled line reads 7 to 11 ns short at tt, 15 to
29 ns at ss and 3 to 5 ns at ff. The logic therefore converts two priming frames after reset and after
every rise of `en` and reports neither (`PRIME_FRAMES` in the RTL). Two, because at ss and -20 C the
frame after one other is still 1.2 LSB short while the one after two is within 0.07 LSB. The first
`valid` comes 947 reference cycles (7.57 us) after `en` rises, after a wake of 200 cycles, and `code` and `ovf` hold the last
reported result through `en` low until `rst_n`. The tdl, supply and model benches prime the line in the
same transient at the logic's cycles, at a loose tolerance up to 600 ns before the measured launch; the
prime_check bench finds that within 0.28 LSB of fine steps at five temperatures of every corner
(Delay line notes, section "Primed runs").

### Off state

`en` low powers the analog down: the bias's IBIAS switch opens and a clamp holds the pin, the ladder
and every bias node go to a rail, the ring's nodes are parked, and the reference stops at the IP's
input, so only the two flops of the `en` synchroniser stay clocked (architecture, section "Power-down").
In the CI run above, with the logic and the boundary as extracted kit cells and the logic's wire
estimate, the whole IP draws 28.48 uW off with REF running, over the project's own 20 uW (pending;
no requirement sets that limit), and 0.0152 uW with REF stopped, at tt, so the MCU saves nearly all
of it by stopping REF while the IP is off. `en` high wakes it: `aen` rises, WAKE_CYCLES (200
cycles, 1.6 us, set from the wake row's figure; 64 cycles left 0.35 LSB at ss and -20 C) pass, the two
priming frames run, and the first `valid` comes 7.57 us after `en`. One single conversion at tt takes
3.45 nJ (the analog top's 2.01 nJ from the sensor bench and the logic's 1.45 nJ from the power bench),
so at one conversion a second the IP averages 28.48 uW with REF running between conversions and
0.019 uW with it stopped (IBIAS's own 10.6 uW while on is the MCU's and left out). The datasheet's
section "Off state" has the figures at ss and ff.

### Corners

`make corners` runs the sensor at tt, ss and ff at -20, 27 and 100 C and the tdl bench with eight seeds
at every corner. Its two `signoff sim` commands ran one after the other on commits 81a73f9 (tdl) and
56609ed (sensor), the same blocks and benches as the CI run, and tsense.codes printed:

| corner | codes at -20 / 27 / 100 C (two reported conversions each) | Tm/LSB |
|---|---|---|
| tt | 937 937 / 795 795 / 578 578 | 937.28 / 795.40 / 578.21 |
| ss | 1180 1180 / 1016 1016 / 760 760 | 1180.89 / 1016.53 / 760.44 |
| ff | 722 722 / 611 611 / 440 440 | 722.61 / 611.54 / 440.36 |

| corner | span 0..90 C (ns), nominal | nl_pct nominal / worst of 8 seeds | temp_err_c nominal / worst of 8 seeds | line bow at 45 C (ns) |
|---|---|---|---|---|
| tt | -360.1 | 0.320 / 0.403 | 0.382 / 0.483 | -1.51 |
| ss | -420.9 | 0.084 / 0.113 | 0.100 / 0.135 | +0.46 |
| ff | -283.3 | 0.360 / 0.359 | 0.431 / 0.430 | -0.55 |

Its tdl runs read the same figures as the CI run's. The sensor deck has since become the run that drops
`en` for a frame (commit 8af141c) and then the run that wakes from off (commit 885c29c), and `make
corners` has not been run on either.

`make crossings` was last run on the blocks of commit c3e04b7, on first conversions, and not again
since (Delay line notes, section "Crossings").

The core is drawn (layout/core.tcl, 8,385 um2 in the `signoff run signoff/core.toml` of the same CI run;
doc/core_layout.png is written from its GDS by `make plot`). That run finds it DRC clean and matching the
schematic in LVS with 178 devices and 9 ports, and extracts 436 fF of wiring; and every bench of the sensor
simulates its extraction (capacitance only); the tdl bench prints the core netlist's source beside its
figures and fails on a schematic core. The ring nodes carry 3.70 to 3.88 fF of extracted load
(as lock_load prints it in the CI runs). The state widths meet 0.3 ns with twice that load at every corner (row
state_widths), but miss by up to 0.05 ns at ff with the load as drawn (row state_widths_drawn, pending),
both in the CI runs above. The drawn ring runs free 17 to 18% slower than the schematic, which carries no
wire, against a 5% budget (pending; the CI runs' free_run rows against `signoff sim ... free_run
--schematic --corner tt,ss,ff`, 134 to 153 MHz). Design notes with the block figures are in doc/notes/,
the faults found in the plan in doc/design_review.rst, and the failures met on the way in doc/failures.rst.

## Using it

| command | what it does |
|---|---|
| `make typ` | the whole sensor on transistors at tt, with the logic in d_cosim, and its codes at -20, 27 and 100 C |
| `make test` | the measurement code's unit tests and the logic's self-checks (pytest) |
| `make check` | what CI runs: the RTL build and the core's GDS, then `signoff run` on signoff/nelta_ilo.toml with the tests and `signoff run` on signoff/core.toml beside it |
| `make corners` | the whole sensor at tt, ss and ff at -20, 27 and 100 C, and the line plus ring with eight seeds at every corner, printed as one table of codes, Tm, nonlinearity and temperature error (about 4 CPU-hours) |
| `make crossings` | tdl, lock and startup once at the crossings of the ranges (slow and cold, fast and hot at 1.78 V, resistors against transistors), outside CI |
| `make layout` | the core's GDS from layout/core.tcl, then DRC, LVS, extraction and the core's lock row (`signoff run signoff/core.toml`); `make drc`, `lvs`, `lpe` and `plot` run the parts |
| `make model` | the model bench at tt, ss and ff (primed line-plus-ring transients, the fit, the model's codes against the whole sensor's at -20, 27 and 100 C), the fitted files copied to model/, and the table of codes (about 16 CPU-minutes a corner, one ngspice run at a time) |
| `make sweep-long` | the model at 1 C steps at every corner and the whole sensor at 10 C steps at tt, kept in runs/ as CSV with failures as rows (about 20 minutes on 4 cores), outside CI |
| `make plots` | the datasheet's curves in doc/plots/ from the CSV files in runs/ |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd, with the worst setup and hold slack at ss_100C_1v60 and ff_n40C_1v95 (5% derate) and the router's DRC, open-net and antenna counts |

The project needs ngspice 45 (with XSPICE and d_cosim), Icarus Verilog, Yosys with read_slang, Magic
and KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the sign-off command. Python
packages come from `requirements.txt` into `.venv` on the first `make`. Only a last line of
`SIGNOFF PASS` from

    signoff run signoff/nelta_ilo.toml

is signed off. `SIGNOFF OPEN` means every failure is on the pending list, `signoff/pending`, which CI
prints. While working, one bench at one corner runs with

    signoff sim signoff/nelta_ilo.toml BENCH --corner tt

## Layout of the repository

| folder | contents |
|---|---|
| blocks/ | SPICE blocks: dline, ilo, bias, core, outbuf, and the analog top tsense |
| layout/ | the core's layout script (Magic) and its plot |
| rtl/ | conversion control in SystemVerilog, the build script, the d_cosim fragment |
| model/ | the real-number model around the RTL, its codes top, and the parameters fitted by `make model` |
| tb/ | the logic bench around the model, the reset test, Icarus self-checks of the RTL and the netlist, and the d_cosim smoke deck |
| flow/ | the stock OpenROAD flow of the logic: configuration, SDC, hooks, script and report reader |
| runs/ | the kept results of `make sweep-long` |
| benches/ | ngspice decks, the tdl deck template, the bench IBIAS and the crossings configuration |
| tsense/ | Python measurement: rawfiles in, figures out |
| tests/ | pytest, with inputs in tests/cases/ |
| signoff/ | the configurations (the sensor and the drawn core), the locked limits and the pending list |
| doc/ | the datasheet, design notes, design review, design failures, plots |
