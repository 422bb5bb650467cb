# nelta-ilo temperature sensor

nelta-ilo is a time-domain temperature sensor for a general-purpose MCU on SKY130 (nfet_01v8 and
pfet_01v8 only). It runs from the MCU's analog rail, 1.78 to 1.82 V, over -20 to 100 C, and returns an
11-bit count at 504 kS/s from a 125 MHz reference. Firmware trims the count with a two-point fit at 0 and
90 C. After that trim every reported count stays within 0.36% of its span of a straight line at every
corner, and reads temperature within 0.49 C over eight mismatch seeds at each corner.

A START edge runs down a current-starved inverter line whose delay D falls by about 4 ns/C. A
three-stage ring, injection-locked to the reference, splits each 8 ns reference period into six states,
so one LSB is 1.333 ns. The logic counts whole ring cycles and the ring's state when STOP leaves the
line, so the count measures Tm = D - L, where L is the ring's lag behind the reference (about 4.7 ns).

## Block diagram

```
 IBIAS 10 uA --> bias (ladder) --vinjn vinjp voscn voscp--> ilo (injection + 3-stage ring) --p0 p1 p2--+
                  | vbn (ladder tap)            ^ REF 125 MHz                                          |
                  v                             |                                                      v
 START --> dline (8 starved stages, reset) --> outbuf --STOP--------------------> tsense_ctrl: sampler, decode,
   ^  LRST                                                                        counter, frame, code[10:0]
   +------------------------------------ tsense_ctrl (REF domain) <-------------------------------+
```

| block | what it is | view |
|---|---|---|
| `core` (`bias` + `ilo`) | resistor-ladder bias and the injection-locked ring, drawn by hand (layout/core.tcl) | extracted layout |
| `dline` | eight degenerated current-starved stages and three sharpening inverters | schematic |
| `outbuf` | one inverter, STOP on its rising edge | schematic |
| `tsense_ctrl` | conversion control in SystemVerilog, synthesised to sky130_fd_sc_hd | RTL; extracted kit cells with a wire estimate |

## Pins

| pin | direction | description |
|---|---|---|
| `refin` | in | 125 MHz reference (the chip's shared DLL); the logic clock after a clock gate and a clkbuf_4, stopped at the gate while the IP is off |
| `ibias` | in | bias current, 10 uA, set by 1.20 V across a res_high_po resistor (see IBIAS); steered away from the ladder and clamped while the IP is off |
| `rst_n` | in | reset, asserted asynchronously and released on the reference |
| `en` | in | enable, synchronised on the reference: high wakes the analog and converts continuously, low clears the line and powers the analog down |
| `aen` | out | analog enable, high while the analog is on; the MCU switches its IBIAS source on and off with it |
| `code[10:0]` | out | result of the last reported frame, held until the next one and through `en` low, the wake and the priming frames; cleared only by `rst_n` |
| `valid` | out | one-cycle strobe when `code` is loaded, never in a priming frame |
| `ovf` | out | no STOP came in the window (`code` is then 0), held as `code` is |
| `vdd`, `vss` | supply | analog rail, 1.78 to 1.82 V |

Between the analog top and the logic, the boundary is kit cells: a dlclkp_1 clock gate enabled by `aen`
and a clkbuf_4 on the logic's reference, a clkbuf_1 on the reference of the `en` synchroniser, which
never stops, and buf_2 on p0, p1, p2, on STOP, on the line's launch and reset and on `aen`. Every bench
simulates each kit cell it holds (the boundary cells, and the synthesised logic in the power and
standby benches) from the kit's extracted cell layout (capacitance only), and the logic's nets carry
an estimated wire load.

## Operation

The logic runs in frames of 248 reference cycles (1.984 us). `start` rises at the reference edge where
the frame counter wraps to 0. The first rising STOP in cycles 0 to 240 clocks the sampler, which takes
the three ring phases and two ring-clocked copies of the counter. At cycle 243 the REF domain loads
`code = 6n + f`, where n is the number of ring cycles since the launch and f (0 to 5) the ring state, and
pulses `valid`, unless the frame is a priming frame. Cycles 243 to 247 reset the line.

| cycle | event |
|---|---|
| 0 | `start` rises (the launch edge) |
| 0 to 240 | stop window: a STOP before the reference edge that starts cycle 241 is converted |
| 243 | in a reported frame `code`, `ovf` loaded and `valid` high for one cycle; `start` falls and the line resets |
| 247 | last line reset cycle |

### Enable, wake and off

`en` is the IP's only mode control. With `en` high the IP converts continuously; with `en` low the
analog is off and only the two flops of the `en` synchroniser are clocked. The MCU switches its IBIAS
source with `aen`. Counting reference edges from the first that samples `en` high (or from the release
of `rst_n` with `en` high):

| edge | event |
|---|---|
| 1, 2 | `en` passes the synchroniser |
| 3 | `aen` rises: the bias, the ring and the logic's reference start |
| 3 to 202 | the wake, `WAKE_CYCLES` = 200 cycles (1.6 us) for the bias and the ring to settle |
| 208 | first launch, after five cycles of line reset |
| 208 to 703 | two priming frames, which convert but report nothing (see Priming frames) |
| 947 | first `valid`, about 7.57 us after `en` rose; every frame after it is reported |

When `en` falls, the frame in progress is stopped and its line cleared, and nothing is reported for
it unless its load came within one cycle of the fall. The logic then clears the line for
`CLEAR_CYCLES` (4) more cycles with the analog on and drops `aen` at most seven cycles after `en` fell;
the reference stops at the IP's input. `en` falling during the wake or the priming frames ends that
attempt, and a rise after the clear starts a full wake. `rst_n` switches the analog off at once, and
its release with `en` high starts from off.

`code` and `ovf` keep the last reported result while `en` is low, through the wake and through the
priming frames, so the MCU can drop `en` on `valid` and read `code` at leisure. Only `rst_n` clears
them. A single conversion is therefore: raise `en` (and the IBIAS source with `aen`), wait for `valid`,
drop `en`. The count is Tm/LSB rounded down:
`code = floor(Tm / 1.333 ns)`, so the error of one conversion is judged at the code's centre,
abs(code + 0.5 - Tm/LSB).

### Trim

The firmware converts a code to temperature with the line through its two trim codes:

    T = 90 C x (code - code0) / (code90 - code0)

where code0 and code90 are read at 0 and 90 C. The count falls with temperature (code90 < code0). At tt,
code0 is about 876 and code90 about 607 for later conversions (runs/sweep_transistor_tt.csv), so one
LSB is about 0.33 C.

## Characteristics

Every figure below comes from the `signoff run signoff/nelta_ilo.toml` inside `.ci/run` on a fresh
clone of commit 6713752 (SIGNOFF OPEN, 28 of 31 spec items and 4 of 5 planted faults passed, 51.4 minutes), and the
core's own row and checks from `signoff run signoff/core.toml` in the same run. "Extracted" means the
oscillator core is its extraction from the drawn layout (capacitance only) and every kit cell its
extracted cell layout, while the line and the output inverter are schematic. "Logic as extracted kit
cells" means the synthesised logic at transistor level from those cell layouts, with a wire estimate
on each of its nets from the kit Liberty's wire-load table. The corners are tt (1.80 V, 27 C), ss (1.78 V, -20 C,
high resistors and capacitors) and ff (1.82 V, 100 C, low resistors and capacitors); rows with a
temperature list run at those temperatures as well. Every row from the line is judged on a reported
conversion, after the two priming frames.

| row | limit | figure | corner | netlist |
|---|---|---|---|---|
| nonlinearity, % of the -20 to 100 C span | at most 1 | 0.318 / 0.076 / 0.353 | tt / ss / ff | extracted core |
| temperature error, 8 mismatch seeds (stretch 1 C) | within 2 C | 0.467 / 0.122 / 0.494 worst | tt / ss / ff (seed 4) | extracted core |
| resolution | at most 0.8 C/LSB | 0.334 / 0.285 / 0.424 | tt / ss / ff | extracted core |
| conversion rate | at least 500 kS/s | 504.03 | every corner | extracted core |
| supply change 1.78 to 1.82 V at 27 C (stretch 3 C) | at most 8 C | 1.09 / 1.37 / 2.56 | tt / ss / ff | extracted core |
| power with logic, 500 kS/s | at most 500 uW | 455.8 | tt | extracted core, logic as extracted kit cells |
| function, abs(code + 0.5 - Tm/LSB) at -20, 27, 100 C | at most 1 LSB | 0.51 / 0.42 / 0.09 worst | tt / ss / ff | extracted core, logic in d_cosim |
| ring lock at -20, 27, 100 C | at most 100 ppm | 11.4 worst | ss, 27 C | extracted core |
| bias start, IBIAS before and after VDD | at most 2 us | 1.87 worst | ss, 100 C, IBIAS late | extracted core |
| model against transistors, every reported conversion | at most 1 LSB | 0 / 0 / 0 | tt / ss / ff | model against extracted core |
| logic bench around the model | 0 failures | 0 | one run | RTL and model, Icarus |
| reset test | 0 unknown outputs | 0 | one run | RTL and model, Icarus |
| logic slack, setup and hold, 5% derate | at least 0 ns | 0.164 worst (hold at fast; setup 0.332 at slow) | ss_100C_1v60 and ff_n40C_1v95 | routed logic |
| router DRC, opens and antennas | 0 | 0 | one run | routed logic |
| compensation against a plain line | at most 40% | 100.0 / 101.4 / 100.6 | tt / ss / ff | extracted core, unmet |
| first reported Tm after a wake from off, against the fifth frame's (own row) | at most 0.5 LSB | 0.171 worst | ss, -20 C | extracted core, logic in d_cosim |
| `en` to the first `valid` after a wake from off (own row) | at most 10 us | 7.571 to 7.572 us | every corner at -20, 27, 100 C | extracted core, logic in d_cosim |
| analog top off, IBIAS off, REF stopped (own row) | at most 100 nA at tt | 3.95 nA | tt | extracted core |
| whole IP off, REF running / stopped (own rows) | at most 20 / 1 uW at tt | 28.48 / 0.0152 uW | tt | extracted core, logic as extracted kit cells; REF running unmet |
| IBIAS pin while off, source still on (own row) | at most 1.3 V | 0.113 V worst | ff, 100 C | extracted core |
| register A's capture after REF (own rows) | 2.0 to 7.0 ns | 4.49 to 4.88 over 8 seeds | every corner | extracted core |
| ring state widths, twice the ring-node load (own row) | within 0.3 ns of 1.333 | 0.264 worst | ss, -20 C | extracted core, load doubled |
| ring state widths as drawn (own row) | within 0.3 ns | 0.35 worst | ff, 100 C | extracted core, unmet at ff |
| free-running ring, REF held (own rows) | 100 to 150 MHz, drift 10% | 110.8 to 127.1 MHz, drift 1.5% worst | ss / ff | extracted core |
| vbn change for 1.78 to 1.82 V (own row) | at most 0.05% | 3.9e-4 % worst | ss | schematic bias |
| line alone, delay at 0 C less delay at 90 C (own row) | at least 150 ns | 358 / 413 / 286 | tt / ss / ff | schematic line and bias |

The compensation row is unmet and out of reach, the state widths as drawn miss at ff, and the whole
IP off with REF running misses the project's own 20 uW; each stands in `signoff/pending` with its
reason (see Open rows). Nonlinearity, temperature error, resolution
and supply change come from the tdl and supply benches on the reported conversion, after two priming
frames (see Priming frames).

## Priming frames

Every stage of the line kicks `vbn` through its starving device's gate when it switches, and the
line reset at cycle 243 cuts the last odd stage while it still discharges, 40 ns before the next
launch. The ladder behind `vbn` keeps about 6% of a kick into the frame after next. A conversion that
follows other ones therefore reads longer than one launched from a settled line, and the first two
frames after reset or enable differ from every later one.

| corner | reported minus first conversion (D) |
|---|---|
| tt | 6.8 to 10.8 ns (5 to 8 LSB) |
| ss | 15.1 to 28.7 ns (11 to 22 LSB) |
| ff | 2.9 to 5.1 ns (2 to 4 LSB) |

(prime_check bench at fine steps, five temperatures, nominal; Delay line notes, section "Primed runs".)

The logic therefore converts two priming frames after every wake, whether `en` rose or `rst_n` was
released, and reports neither. The first `valid` closes the third frame, 7.57 us after `en` rose, and
from then on every frame is reported. Firmware sees only reported conversions, so one trim serves
single conversions and continuous ones alike. Every row above that comes from the line is judged on
the reported conversion: the tdl and supply benches run two priming frames in the same transient
before the measured one, and the sensor deck runs through the logic's own wake and priming frames
from an analog that was off from the start. The wake row checks the first reported Tm there against
the fifth frame's.

## IBIAS

`vbn`, the line's gate bias, is IBIAS times a ladder resistance, so IBIAS goes straight into the
starving current. An offset of IBIAS that is present at trim does little harm (the bow moves by at most
0.6 ns), but a change after trim does.

| IBIAS | value |
|---|---|
| nominal | 10.0 uA: 1.20 V across 94 units of the ladder's res_high_po unit (2.85 by 10 um), the pin at about 1.06 V |
| temperature error for 1% IBIAS change after trim | 11.6, 9.2 and 5.8 C at -20, 27 and 100 C (tt), up to 13.1 C at ss and -20 C |
| needed for 0.1 C | the ratio of the 1.20 V source to its resistor held within about 0.01% from trim to use |

The reference resistor must be the ladder's unit so that its temperature coefficient cancels in the
ratio, and the 1.20 V source's own drift enters in full. The figures come from the ibias_error bench
(`signoff sim signoff/nelta_ilo.toml ibias_error --corner tt,ss,ff`, line and bias alone, schematic),
which trims at nominal IBIAS and reads the temperature with IBIAS 1% high.

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise of a
conversion is an estimate from two `.noise` analyses (benches/noise.sp, run by
`signoff sim signoff/nelta_ilo.toml noise --corner tt,ss,ff` on the blocks of commit a620303, which later commits leave unchanged; the bench
has no row, so the sign-off run leaves it out). The delay is a
fixed charge over the starved current, so a relative current change moves D by the same share.

| source | how | tt | ss | ff |
|---|---|---|---|---|
| `vbn` | `.noise` of v(vbn) over 10 Hz to 1 GHz (uV rms), times the branch current's sensitivity | 78 uV, 258 ppm | 72 uV, 264 ppm | 88 uV, 254 ppm |
| line | `.noise` of one starving branch's current over 10 Hz to 2 MHz, one of four independent slow edges | 217 ppm | 220 ppm | 220 ppm |
| total | share of D (ppm rms) | 337 | 344 | 336 |

At tt and 27 C, D of a later conversion is about 1065 ns, so the estimate is 0.36 ns rms of Tm, 0.27 LSB or 0.09 C. Quantization adds 0.385 ns rms (LSB over the square
root of 12), so a single conversion scatters by about 0.40 LSB rms (0.13 C). The estimate leaves out the
reference's jitter and the ring's phase noise, which the injection suppresses.

## Power

The power row is the whole sensor with the logic as extracted kit cells at transistor level, over one
converting frame at tt and 27 C (see Characteristics for the view). The deck's logic is built with a 16-cycle wake instead of 200, which
keeps the deck within its time-out; the reload of the wake timer is the only change of the RTL (237 kit
cells against 254). The deck holds the analog top on from its operating point, so the frame runs on a
settled bias as it does after the product's wake. The analog top and the logic draw from two sources
on the one rail, so the deck gives the split itself.

| part | uW | from |
|---|---|---|
| whole sensor | 455.8 | power bench (`total_uw`) |
| analog top: core, line, output inverter, boundary cells | 277.1 | power bench (`analog_frame_uw`) |
| core with the REF clkbuf_4 and the phases' buf_2 cells | 192.7 | lock bench (`supply_uw`), 5 fF on each phase |
| logic | 178.7 | power bench (`logic_frame_uw`) |

The power bench integrates the first frame after its short wake, a priming frame, which differs from a
reported one only in the twelve output flops and `valid`. IBIAS delivers another 10.6 uW into its pin
from the MCU's reference while the IP is on.

Of the logic's 65 flops, 11 are clocked on every reference edge while converting (nine in the REF
domain, among them the count's three low bits, and the two of the `en` synchroniser), and the six
ring-clocked copies of the three low bits only until STOP. The count's five high bits are clocked once
in eight cycles, and the registers that change once a frame or less sit behind kit clock gates (Logic
notes, section "Clocking and power").

## Off state

With `en` low the analog is off: the bias's IBIAS switch is open, the ladder and every bias node sit
at a rail, the ring is parked, and the logic's reference stops at a clock gate at the IP's input. The
MCU switches its IBIAS source off with `aen`.

| figure | tt | ss | ff | limit | from |
|---|---|---|---|---|---|
| analog top's supply current, IBIAS off, REF stopped (nA) | 3.95 | 0.182 | 1017 | 100 at tt | standby_analog bench |
| IBIAS pin while the source is still on, -20 to 100 C (V) | 0.105 | 0.101 | 0.113 | 1.3 | standby_analog bench |
| whole IP, REF running (uW), logic as extracted kit cells | 28.48 | 27.34 | 31.87 | 20 at tt, unmet | standby bench |
| whole IP, REF stopped (uW), logic as extracted kit cells | 0.0152 | 0.0036 | 1.97 | 1 at tt | standby bench |

The corners are tt (1.80 V, 27 C), ss (1.78 V, -20 C) and ff (1.82 V, 100 C). The analog current and
the pin come from the CI run above (the pin's worst over -20, 27 and 100 C at each corner); the analog
current at the other temperatures is 0.28 and 154 nA at tt (-20 and 100 C), 0.45 and 25.7 nA at ss
(27 and 100 C) and 2.7 and 45.3 nA at ff (-20 and 27 C). Only tt at 27 C is a limit. The whole IP's
figures at tt come from the CI run, and at ss and ff from `signoff sim signoff/nelta_ilo.toml standby
--corner ss` and `ff` on the clean clone of commit 6713752 after it; CI runs that bench at tt only.
With REF running the whole IP misses the project's own 20 uW at every corner: REF still clocks the
analog top's clock gate, the clkbuf_1 of `ref_sync`, the two flops of the `en` synchroniser and the
sequencer's clock gate. No requirement sets that limit, and it stands open (see Open rows). The MCU
that stops REF while the IP is off saves nearly all of it. The 1.02 uA of the analog top at ff and
100 C is the subthreshold leakage of its own transistors, not of its kit cells: a copy of the CI run
of commit 7f8c01c's deck with the supply split read 0.50 uA in the core, 0.33 uA in the line, 0.19 uA
in the output inverter and 3.6 nA in the ten kit cells (ngspice on the deck as signoff wrote it, not
kept); at tt and 100 C the same split is 75, 59, 24 and 0.3 nA. With the logic's kit cells it takes
the whole IP to 1.97 uW with REF stopped at ff and 100 C.

A wake runs from an analog that has been off long enough to be fully discharged. The sensor deck
starts off, raises `en`, and judges the first reported conversion against the fifth frame.

| figure | value | limit | from |
|---|---|---|---|
| first reported Tm against the fifth frame's | 0.171 LSB worst (ss, -20 C) | 0.5 LSB | wake row, every corner at -20, 27, 100 C |
| `en` to the first `valid` | 7.571 to 7.572 us | 10 us | wake_time row, every corner at -20, 27, 100 C |
| energy of one single conversion at tt (wake, two priming frames, the reported frame) | 3.45 nJ | | analog top 2.01 nJ (sensor bench, `analog_single_nj`) plus logic 1.45 nJ (power bench, `logic_single_nj`, logic as extracted kit cells) |
| mean power at one conversion a second, REF running / stopped between conversions | 28.48 / 0.019 uW | | the single conversion's energy plus the whole IP off |

The logic's share of a single conversion is its wake power in the power deck's short wake, scaled to the
200 cycles of the product's wake, plus three of the deck's frames. The clear after `en` drops (at most
seven cycles) is left out of both parts.

## Area

| block | area (um2) | from |
|---|---|---|
| core (bias and ring), drawn | 8,384.8 | layout/core.tcl, `signoff run signoff/core.toml` |
| line and output inverter | about 830 of gate and resistor area | device area estimate, not drawn |
| logic, placed and routed | 8,349 (91.38 by 91.38 um die; 3,532 um2 of cells when placed at 45% core utilisation, 4,496 um2 after the clock tree and the repairs in routing) | flow bench (ORFS, sky130hd) in the CI run of commit 6713752 |

## Changes from the ILO paper

The design follows the ILO-linearized time-domain temperature sensor paper (sections II and III), with
these changes:

| paper | here | why |
|---|---|---|
| 130 nm CMOS at 1.2 V | SKY130 nfet_01v8 and pfet_01v8 at 1.78 to 1.82 V | the MCU's analog rail |
| V_INJ_N 850 mV and V_OSC_N 760 mV | `vinjn` 0.93 V, a tap of one res_high_po ladder, and `voscn` 0.72 to 0.82 V, a diode on a copy of the line's starving current | the 1.2 V points don't carry over, and a ratio tap holds the bias over resistor corner and temperature |
| 500 MHz reference from the system's DLL, divided by 32 (15.6 MS/s) | 125 MHz reference, a 248-cycle frame | the MCU's shared DLL runs at 125 MHz, and 248 cycles give 504 kS/s, clear of the 500 kS/s minimum |
| counter and decoder on the DLL's multi-phase clocks | a coarse counter on REF and a fine decoder on the six edges of the IP's own locked ring | the ring's phases give the 1.333 ns LSB, and its lag L enters the count, Tm = D - L |
| ring lag that bends against the line's delay | the lag bends by 0.02 ns at most, and the line is made straight on its own | locked at 125 MHz the lag bends far too little (compensation is unmet) |
| inverter delay line | eight current-starved stages whose timed edge is the slow fall of the four odd nodes, each starving device degenerated by 100 kohm | the degenerated falling edge follows `vbn` four times less, which keeps the bow small over corners and seeds |
| 8-bit code | 11-bit code, 6n + f | the interval reaches about 1575 ns (1180 LSB) at ss and -20 C |

The lag's bend comes from the injection's phase against the ring's own frequency. At 125 MHz the
locked ring's lag moves by less than 0.1 ns over temperature, against the line's 0.25 to 1.53 ns of bow,
so the ring's compensation stays out of reach (the compensation row is printed as unmet, with three
recorded attempts and the analysis in the design failures, section "Corners and mismatch", failures 27 and 32). The
line's source degeneration and its bias from a resistor ladder keep its own nonlinearity within
0.36% of the span.

## Plots

The curves come from `make sweep-long` (runs/sweep_model.csv, the model at 1 C steps with each
corner's fitted parameters; runs/sweep_transistor_tt.csv, the whole sensor on transistors with the
extracted core at 10 C steps at tt) and are drawn by `make plots` (tsense/plots.py). The sweep files
were written before the priming frames (committed with 253a3e1): each plot shows frame 2, the conversion after
one other, unless it says otherwise. At ss and -20 C frame 2 reads about 1.2 LSB below a reported
conversion, and `make sweep-long` has not been run again since.

![Code against temperature at tt, with the trim line](plots/code_tt.png)

![Residual after the 0/90 C trim at every corner, before rounding](plots/trim_error.png)

![Model code minus transistor code at tt](plots/model_agreement.png)

At the thirteen transistor temperatures of the sweep the model's code is the transistor code or one
above it, for the first conversion and the later one.

![The drawn core, 8,384.8 um2](core_layout.png)

## Open rows

| item | figure | reason |
|---|---|---|
| compensation | 100.0 to 101.4% against 40% | locked at 125 MHz the lag bends by 0.02 ns at most, and the line's own bows are of mixed sign; out of reach by analysis and three recorded attempts |
| state widths as drawn | 0.35 ns at ff against 0.3 | the widths follow the ring's free-running speed; met with twice the extracted node load |
| drawn-core budget | free-running f0 17 to 18% below the wire-free schematic's, against 5% | the schematic carries no ring-node wire, which LVS refuses |
| power deck time | 1,867 s of analysis time in the CI run for a 16-cycle wake and one frame, against 900 s | its 237 kit cells at transistor level from their extracted layouts; a faster solver setting moved the figure by 2.7%, and the gear method ran longer |
| whole IP off, REF running | 28.48 uW at tt against the project's own 20 uW | REF still clocks the analog top's clock gate, the `en` synchroniser's buffer and two flops, and the sequencer's clock gate; no requirement sets the limit, and no circuit change is made for it |
| bias start aim | 1.87 us at ss and 100 C against the off state's aim of 1.6 us | the limit of 2 us is met, and the wake row reads the code itself after the 200-cycle wake |

Each is recorded with its attempts in the project's design failures.
