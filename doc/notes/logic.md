# Conversion logic, output inverter and analog top

## Conversion control

`tsense_ctrl` (rtl/tsense_ctrl.sv) runs the sensor in frames of 248 reference cycles (1.984 us, 504.0 kS/s). A counter `count` on the 125 MHz reference holds the cycle number, and each frame does the following.

| cycle | event |
|---|---|
| 0 | `start` rises at the reference edge where `count` becomes 0 (the launch edge) |
| 0 to 239 | stop window: the first rising edge of `stop` clocks the sampler and sets `seen` |
| 240 to 242 | `seen` passes a two-flop synchroniser into the reference domain |
| 243 | `start` falls and `lrst` rises; in a reported frame `code` and `ovf` are loaded and `valid` is high for this cycle |
| 247 | last line reset cycle, and `lrst` falls at the next edge (the next launch) |

The sampler is read at the edge that starts cycle 243, which is at least 24 ns after a stop at the very end of the window. A stop that the line can really produce (Tm at most 1.90 us plus the lag) arrives by cycle 238, so in practice the margin is 32 ns or more. `lrst` is the inverse of `start`, so the line is reset from cycle 243 to 247 and whenever the logic is held. `seen` is cleared by `lrst`, which is why a late stop during the line reset is ignored.

### Ports

| port | direction | description |
|---|---|---|
| `ref_clk` | in | 125 MHz logic clock, REF after the analog top's `dlclkp_1` (gated by `aen`) and `clkbuf_4`, low while `aen` is low (not `ref`, which is a SystemVerilog keyword) |
| `ref_sync` | in | ungated REF after a `clkbuf_1`, clock of the `en` synchroniser and the power sequencer |
| `rst_n` | in | reset, asserted asynchronously, clears every register and `aen` |
| `en` | in | enable, synchronised on `ref_sync` by two flops |
| `p[2:0]` | in | ring phases p0, p1, p2 after their boundary buffers |
| `stop` | in | delay line output after the output inverter and its boundary buffer |
| `start` | out | launch into the delay line |
| `lrst` | out | delay line reset |
| `aen` | out | analog enable, a register on `ref_sync`, which also gates `ref_clk` and lets the MCU switch its IBIAS source |
| `code[10:0]` | out | result of the last reported frame, held until the next one or `rst_n` |
| `valid` | out | one-cycle strobe in cycle 243 of a reported frame |
| `ovf` | out | no stop was seen in the window (`code` is then 0) |

### Enable, wake and reset

The logic has two clock domains from the same REF. `ref_sync` is REF through a `clkbuf_1` and never stops. `ref_clk` is REF through a `dlclkp_1` whose GATE is `aen` (after a `buf_2`) and a `clkbuf_4`, so it runs only while the analog is on and arrives a few hundred ps after `ref_sync`. On `ref_sync` sit the two flops of the `en` synchroniser (`en_sync`) and a small power sequencer (`aen`, `clearing`, `ready` and a down-counter `timer`, 8 bits for the default `WAKE_CYCLES` of 200). The sequencer has its own kit clock gate, which ticks only when a step is due (off with `en` high, waking, `en` low while on, clearing). While off, the two synchroniser flops are therefore the only flops that are clocked.

Starting from off, when `en` rises or `rst_n` is released with `en` high, the reference edges count as follows (edge 1 is the first that samples `en` high).

| edge | event |
|---|---|
| 1, 2 | `en` passes the synchroniser |
| 3 | `aen` rises and the timer is loaded with `WAKE_CYCLES - 1`; `ref_clk` runs from edge 4 |
| 202 | the timer reaches 0 and `ready` rises, so `awake` rises |
| 203 | `run` rises, `WAKE_CYCLES` edges after `aen`, and the frame resumes at cycle 243 |
| 208 | first launch, after five cycles of line reset |
| 704 | first reported launch, after `PRIME_FRAMES` (2) priming frames |
| 947 | first `valid`, 7.57 us after the release |

In general the first `valid` comes on edge `WAKE_CYCLES + 747`. rtl/build.sh takes the RTL's `WAKE_CYCLES` unless `WAKE_CYCLES=n` (2 to 1023) is given for a scratch build. One cycle is not allowed, because the first falling edge of `ref_clk` comes 1.5 cycles after `aen` rises and a wake of one cycle would act as two.

The sequencer's output `awake` is `ready` and the synchronised `en`, one gate after two `ref_sync` registers. It crosses into the `ref_clk` domain through `run_next`, a flop on the falling edge of `ref_clk`, which puts the path half a period away from both rising edges whatever the skew between the two clocks (the flow times it with `ref_sync` leading by 0.1 to 1.0 ns). `run_next` feeds `run` on the rising edge. `run` asynchronously resets every register of the `ref_clk` domain except `code` and `ovf`. While `run` is low the logic holds `start` low and `lrst` high, so an edge already travelling in the line is cleared, and `valid` is 0. The counter is reset to 243, so the frame always resumes at the line reset, which gives five cycles of `lrst` before the first launch. `start` and the load are gated with `run_next` as well, so an `en` that stops the frame on the edge before cycle 243 stops `start` and the load together and never leaves a runt `valid` or a code loaded without one.

When `en` is first sampled low on edge e, `awake` falls after edge e+1, and on edge e+2 the logic stops the frame and `run` falls, so the line is held in reset from there. A frame whose load falls on edge e+1 or earlier is still reported, and correctly. On the same edge e+2 the sequencer clears `ready` and starts the clear, `CLEAR_CYCLES` (4) cycles with the analog still on, and `aen` falls on edge e+6, at most `CLEAR_CYCLES + 3` cycles after `en` fell. `ref_clk` stops low after that edge. `run` has been low for the whole clear, so the `ref_clk` domain is in reset when its clock stops and when it starts again. A clear always runs to its end. An `en` that falls during the wake or the priming frames ends that attempt, and if `en` is high again when the clear ends, `aen` rises on the next edge and a full wake follows.

`rst_n` clears every register at once, `aen` included, so the analog is switched off without a clear and `ref_clk` stops after its current pulse. After the release the sequence starts from off.

Every conversion kicks the line's bias `vbn`, and the ladder needs more than a frame to forget it, so a conversion that follows a settled line reads short (at ss and -20 C the first five frames read 1162.2, 1181.9, 1183.05, 1183.12 and 1183.12 LSB in the scratch run of the design failures, section "Model"). The first `PRIME_FRAMES` frames after `run` rises (2 by default) are therefore converted but not reported: the counter `primed` counts them behind its own clock gate, and only a frame after them loads `code` and `ovf` and raises `valid`. `code` and `ovf` are cleared by `rst_n` alone, so an MCU that drops `en` on `valid` still reads the result a frame later, and while the logic wakes and primes it reads the last reported one.

### Coarse and fine code

The ring's six states are 1.333 ns apart (one LSB). Starting at the p0 rising edge that lags each reference edge by L, the edges are numbered 0 to 5: p0 rises, p1 falls, p2 rises, p0 falls, p1 rises, p2 falls. The fine state f is the number of the last edge before the sample.

| (p0, p1, p2) | f |
|---|---|
| (1, 1, 0) | 0 |
| (1, 0, 0) | 1 |
| (1, 0, 1) | 2 |
| (0, 0, 1) | 3 |
| (0, 1, 1) | 4 |
| (0, 1, 0) | 5 |

(0, 0, 0) and (1, 1, 1) can't occur in a three-stage ring and decode as f = 0.

Register A copies the three low bits of `count` on ring edge `K_EDGE`, and register B copies A on edge `K_EDGE + 3`, which is the opposite edge of the same phase wire (wire `K_EDGE mod 3`, rising for an even edge). The sampler takes `p`, A and B on the first stop edge. With n the number of p0 rising edges since the launch cycle, the wanted result is code = 6n + f = floor((t_stop - t_p0) / LSB), where t_p0 is the first p0 rising edge after the launch edge. A register captured at edge offset c holds the low bits of n + floor((f - c) / 6) at the sample, so the decoder subtracts that constant, chosen per state at elaboration, and gets n mod 8. It reads A in the three states where (f - K_EDGE) mod 6 is 2, 3 or 4 and B in the other three, so the register it reads changed at least two LSB (2.67 ns) before the stop.

The rest of n comes from the REF domain. A clock gate opens for the one edge at which `seen_sync[1]` rises and loads `stop_count` with `count`, which is then 1 or 2 cycles past the cycle in which the stop came (2 when the synchroniser's first flop misses the first edge). n lies 2 cycles before to 1 cycle after that cycle over every `K_EDGE` and lag, so `stop_count` runs 0 to 4 cycles ahead of n, and the decoder takes n as the largest value at most `stop_count` whose low bits match. For example, with `stop_count` = 130 (low bits 2) and n mod 8 = 7, n = 127. In a copy of the RTL self-check that printed the difference, it ran 0 to 3 cycles (1 to 3 for negative `K_EDGE`, 0 to 2 for the others). The frame of 248 cycles is a multiple of eight, so a copy taken before the launch (246 or 247) gives the right low bits as well.

`K_EDGE` must put A's capture 2 to 7 ns after a reference edge, clear of the counter's change just after it, so L + K_EDGE x 1.333 ns must lie in 2 to 7 ns. We allow `K_EDGE` from -4 to 5. A negative value serves a lag above 7 ns and names an edge of the ring cycle before, whose capture then lands 2 to 7 ns after the same reference edge. For example, L = 3.3 ns allows 0, 1 and 2, and L = 7.5 ns allows -1 to -4. The RTL's default is 0, because the ring's lag at tt is 4.3 to 4.5 ns and the tdl bench measures A's capture at 4.25 to 4.28 ns after the logic clock. rtl/build.sh takes the RTL's value unless `K_EDGE=n` is given for a scratch build, and stops when `ctrl_clock_wire` in rtl/cosim.inc is not `K_EDGE mod 3`.

### Clocking and power

Every flop that is clocked at 125 MHz costs about 5 uW at tt, whatever its data does, so the logic clocks as few as it can. Registers that change once a frame or less sit behind a kit `sky130_fd_sc_hd__dlclkp_1`: the output registers (`code`, `ovf`, enabled in cycle 242 of a reported frame), the priming counter, `stop_count` and the sequencer. The counter's five high bits change only when its three low bits wrap, so they sit behind a gate too, which ticks once in eight cycles. The ring copies hold only the three low bits of the count, because `stop_count` supplies the rest, and their clock is gated off from the cycle after `seen_sync[1]` rises until the line reset clears it. That gate's enable is a REF register like the count, so it meets the ring edge 2 to 7 ns after REF as the count does. rtl/clock_cells.sv holds the gate and the `sky130_fd_sc_hd__clkinv_2` that makes register B's clock from A's gated one (and, for an odd `K_EDGE`, the ring wire's inverse). Without it yosys gives every falling-edge flop its own inverter, since the kit has no plain falling-edge flop. Both modules fall back to behavioural code when `SYNTHESIS` is not defined.

| clock | flops | activity |
|---|---|---|
| `ref_clk` | 9 (run 2, count's low bits 3, start, seen synchroniser 2, valid) and four clock gates | every cycle |
| ring phase wire | the copies' clock gate | every cycle |
| gated ring wire | 6 (A and B) | from the line reset to a few cycles after STOP |
| `ref_sync` | 2 (`en` synchroniser) and the sequencer's gate | every cycle, also while off |
| gated `ref_clk` | 5 (count's high bits) | once in eight cycles |
| gated `ref_clk` | 8 (`stop_count`) | once a frame |
| gated `ref_clk` | 12 (`code`, `ovf`) | once a reported frame |
| gated `ref_clk` | 2 (`primed`) | once in each of the first two frames |
| gated `ref_sync` | 11 (`aen`, `clearing`, `ready`, `timer`) | during wake and clear only |
| `stop` | 10 (`seen`, sampler 9) | once a frame |

That makes 65 flops, 11 of them clocked in every cycle and 6 more until STOP, against 32 in every cycle when the copies and the sampler held the whole count. OpenSTA with the tt Liberty, on a synthesis with the power deck's 16-cycle wake and the activity of one frame from a scratch Icarus bench (STOP 1.1 us after the launch, lag 4.6 ns), gives 140 uW for the logic against 224 uW for the logic before these changes.

## Build

`rtl/build.sh OUTDIR` writes the following files and stops with an error on any failure.

| file | contents |
|---|---|
| tsense_ctrl.vvp | Icarus model for d_cosim |
| synth.ys, yosys.log | yosys script and log (tt Liberty `sky130_fd_sc_hd__tt_025C_1v80`) |
| tsense_ctrl.json, tsense_ctrl.v | mapped netlist |
| tsense_ctrl.spice | `.subckt tsense_ctrl ref_clk rst_n en p_0 p_1 p_2 stop start lrst code_0 ... code_10 valid ovf vdd vss` of kit cells |

rtl/netlist2spice.py writes the subcircuit with each cell's pins in the order of its `.subckt` line in the kit, VPWR and VPB on `vdd`, VGND and VNB on `vss`. Constants come from one `sky130_fd_sc_hd__conb_1`. The `lpflow` and `probe` cells are kept out of the mapping. With `K_EDGE` = 0 the netlist has 254 cells, 71 of them sequential (35 dfrtp, 1 dfrtn, 6 dfstp, 14 dfxtp, 9 edfxtp, 6 dlclkp), and 2798 um2 of cell area (yosys stat after `rtl/build.sh build/rtl`).

Each net of the subcircuit gets an estimated wire load, as the schematics do: the length that the tt Liberty's default wire-load model gives for its number of sinks (an output port counts as one), times 0.172 fF/um, the metal1 figure of the OpenROAD flow's sky130hd RC settings. The Liberty's own 0.0142 fF/um is about a tenth of what the kit's metal extracts, so only its lengths are used. The product netlist gets 1.86 pF of such loads on 262 nets, about twice the 0.91 pF of wire that OpenROAD's extraction finds on the routed logic (a `flow/run.sh` run of this change, 379 nets after buffering), so the estimate errs high. rtl/build.sh also stops when signoff/nelta_ilo.toml doesn't list a cell type of the netlist with its extracted layout.

## d_cosim fragment

rtl/cosim.inc places the Icarus model (`$ROOT/build/rtl/tsense_ctrl.vvp`) between the boundary cells of a whole-sensor deck. Every bridge has its delay set (1 ps, with 20 ps edges into the line buffers). The deck must define `vdd`.

| node | direction | meaning |
|---|---|---|
| `ref_clk`, `rst_n_a`, `en_a`, `p0_s`, `p1_s`, `p2_s`, `stop_s` | analog in, 0 to vdd | logic inputs, sensed at vdd/2 |
| `start_d`, `rst_d` | analog out, 0 to vdd | line launch and reset, into the kit `buf_2` cells |
| `code_0` ... `code_10`, `valid`, `ovf` | analog out, 0 or 1 V | result bits for the post script, read at 0.5 V |

The fragment also loads each input node with the logic's pin capacitance from the tt Liberty and the wire estimate of the synthesised netlist (57 fF on `ref_clk`, 38 fF on `stop_s`, 12 fF on the phase wire that clocks A and B and 6 fF on the other two), so the boundary buffers see the same load as with the synthesised netlist.

## Output inverter and analog top

blocks/outbuf.sp is one inverter, pfet 4/0.15 and nfet 1/0.15. STOP is the rising output edge, so the pull-up is sized for it and the pull-down stays small to load the line lightly. blocks/tsense.sp joins the core, the delay line and the output inverter with the boundary cells: `clkbuf_4` on the reference, `buf_2` on p0, p1, p2 and STOP (the same type for STOP and the phases, so they reach the sampler alike), and `buf_2` on the line's launch and reset. The phases and STOP took a `clkbuf_4` until the kit cells were simulated from their extracted layouts, which showed the clkbuf_4 widening the ring's state-width error (Design failures, section "Power with extracted kit cells"). The long nets carry estimated wire loads marked as such.

Edge of STOP at the input of a `clkbuf_4` with 20 fF, the STOP buffer of that time, against the fall time of the line's output (scratch deck on the combined kit library, schematic; the `buf_2` that replaced it has the lighter input):

| corner | input fall 300 ps | input fall 500 ps | delay at 300 ps |
|---|---|---|---|
| tt, 1.80 V, 27 C | 137 ps | 184 ps | 111 ps |
| ss, 1.78 V, -20 C | 131 ps | 177 ps | 146 ps |
| ff, 1.82 V, 100 C | 142 ps | 191 ps | 72 ps |

An input fall slower than about 530 ps would take STOP past 200 ps at ff, so the line's last stage must keep its falling edge faster than that.

## Checks

| run | command | result |
|---|---|---|
| RTL self-check | `tb/run_logic.sh` | 2059 checked conversions and 142 overflows, 0 failures, 0 unknowns, 4 near a ring edge |
| netlist self-check | `tb/run_gates.sh BUILD` | `K_EDGE` = 0: 340 conversions, 0 failures, 0 unknowns (`K_EDGE` = 2: 294 conversions, 0 failures, 0 unknowns) |
| d_cosim smoke | `.venv/bin/python tb/cosim_smoke.py --build BUILD` | codes 747 and 390 as expected, 248.00 cycles between strobes, 504.03 kS/s, 7 to 9 s CPU (ngspice) |

The RTL self-check (tb/tsense_ctrl_tb.sv) runs every `K_EDGE` from -4 to 5 side by side against a behavioural ring and checks each copy at the lags its rule allows. The lag steps over 0.125 to 7.875 ns in 32 steps with a little random offset, and each step runs 12 frames, then a reset inside a conversion and an enable drop inside a frame, two frames after each. Stop times are random over the window with a fixed seed (20261222, `+seed=` overrides), with extra weight on the first and last cycles, on times 1 to 3 ps either side of a ring edge, on a second stop edge that must be ignored, and on frames with no stop. Every valid is compared with floor((t_stop - t_p0) / LSB), and a stop within 1 ps of a ring edge is counted in `near_edges` and accepts either neighbouring code. A valid in the wrong cycle, a missing valid, a launch that is not 248 cycles after the last one or follows fewer than four line reset cycles, and outputs that are not idle while the logic is held all count as failures. Any unknown output bit after the first reset counts in `unknowns`. Note that Icarus 13 gets `$isunknown` wrong on a concatenation, so the bench reduces with XOR instead.

tb/run_gates.sh runs the same bench on the synthesised netlist with the kit's Verilog models, for the `K_EDGE` of that build. It is run with zero delays, because with unit delays the stop clock reaches the sampler 50 ps after the phases and a stop just before an edge then reads the next state.

The synthesised netlist also ran at transistor level at tt for 100 ns (scratch deck, ideal sources). The first launch came at 72.2 ns as the RTL predicts, and the mean supply current with the counter and ring registers running and no stop was 66 uA (119 uW). That run took 256 s of CPU for 100 ns.

## Logic bench around the model

tb/logic_tb.sv drives the real-number model (model/tsense_model.sv), which places the ring's six edges
at L(T) plus the fitted state widths after every REF edge and STOP at D(T) after the launch, around the
unchanged `tsense_ctrl`. The bench computes each expected code from the model's own event times (the
launch, STOP and the ring edges), not from the decode. It sweeps the temperature from -20 to 100 C,
moves register A's capture over 2 to 7 ns after REF in 101 steps, places STOP 2 ps inside both ends
of every fine state and at both ends of the stop window, leaves STOP out for `ovf`, and drops `rst_n`
or `en` inside a frame, each followed by the two priming frames. It tracks every run from a release
of `rst_n` or a rise of `en`, so a `valid` in a priming frame, a first `valid` away from the 947th edge,
or `code` and `ovf` that change without a `valid` or clear without `rst_n` count as failures. Its
cases include `en` dropped in the `valid` cycle and up to three cycles after, with `code` read a frame
and two frames later, `en` pulses of 0 to 247 cycles, drops inside the wake and inside the priming
frames, and `rst_n` asserted during the wake. It also checks the off state on every cycle: `aen`
against the sequence above, `aen` falling at most `CLEAR_CYCLES + 3` cycles after `en`, `ref_clk`
still while `aen` is low, and no clock on the sequencer's gate, STOP or the ring phases while off. In a
`tb/run_bench.sh` run at commit 885c29c it checked 2,619 conversions, 24 wakes and 14 priming runs cut
by `en`, 20 short enables and 128 clears (the longest 7 cycles), with the first `valid` on edge 947
and no failure. tb/reset_tb.sv checks every output for X or Z from power-up through the first `valid`,
and that `code` and `ovf` stay 0 until then. tb/run_bench.sh runs both with model/tt.params and once
more with state widths 0.2 ns apart (tests/cases/logic_skewed.params), and prints `failures` and
`unknowns` for the rows logic_bench and logic_reset. One run takes about 25 s of CPU.

The bench runs at zero delay, so it can't see a wrong choice between A and B as long as the offsets
stay consistent. That choice is held by the capture rows on transistors and by the flow's timing of
the A-to-sampler paths.

## Flow

flow/ runs the stock OpenROAD flow on sky130hd (flow/run.sh, bench `flow`). The SDC declares REF at
125 MHz, the ring wire p[0] with REF's period and a source latency of 2.0 to 7.0 ns (register A's
window), and STOP as a clock of its own. Its exceptions follow the decode: the count-to-A path is
checked against the ring edge after the same REF edge, the copy that the sampler reads must change at
least 1.7 ns before STOP, the phases reach the sampler within 0.5 ns of STOP, and the REF domain reads
the sampler 32 ns later. Timing uses ss_100C_1v60 and ff_n40C_1v95, which are slower and faster than
any point of the sensor's range, with a 5% derate. The ring wire gets no clock tree: CTS put the
sampler's own phase pin behind an extra buffer level and made the ring tree 0.37 ns later than STOP's,
which broke the 1.7 ns budget. The ring port drives the copies' clock gate and its own sampler flop
directly from the buf_2 at the boundary.
