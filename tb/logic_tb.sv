`timescale 1ns / 1fs

// Self-checking bench of the conversion logic around the sensor model
module logic_tb;

  localparam real PERIOD = 8.0;
  localparam real NEAR_EDGE = 0.001;
  localparam real CAPTURE_EARLY = 2.0;
  localparam real CAPTURE_LATE = 7.0;
  localparam int LOAD_CYCLE = 243;
  localparam int FRAME = 248;
  localparam int LINE_RESET_CYCLES = 4;
  localparam int CLEAR_CYCLES = 4;

  // The first synchroniser flop samples the seen flag on the REF edge that ends cycle 240,
  // so a STOP before that edge is converted and a later one reads as ovf.
  localparam real WINDOW_END = 241 * PERIOD;

  // From an off state, en takes two edges through its synchroniser and aen rises on the third.
  // run rises WAKE_CYCLES edges after aen, and the frame resumes at the line reset (cycle 243),
  // so the first launch is five edges after run.
  localparam int AEN_RISE_EDGE = 3;
  localparam int LAUNCH_AFTER_RUN = FRAME - LOAD_CYCLE;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b1;
  logic [10:0] code;
  logic valid;
  logic ovf;
  logic start;
  logic lrst;
  logic aen;

  tsense_model model (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .en(en),
      .code(code),
      .valid(valid),
      .ovf(ovf),
      .start(start),
      .lrst(lrst),
      .aen(aen)
  );

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  // results
  int failures = 0;
  int unknowns = 0;
  int conversions = 0;
  int overflows = 0;
  int near_edges = 0;
  int interrupted = 0;
  int primes = 0;
  int first_valids = 0;
  int held_reads = 0;
  int short_enables = 0;
  int primes_cut = 0;
  int wakes_cut = 0;
  int release_valids = 0;
  int clears = 0;
  int off_cycles = 0;
  int first_valid_edge = 0;
  real clear_cycles_max = 0.0;
  int state_first[6];
  int state_last[6];
  int window_first = 0;
  int window_last = 0;
  int window_late = 0;
  real capture_low = 1.0e9;
  real capture_high = -1.0e9;
  real temp_low = 1.0e9;
  real temp_high = -1.0e9;
  bit checking = 1'b0;

  // wake and priming, from the logic's own parameters
  int prime_frames;
  int wake_cycles;
  int first_launch_edge;
  int first_valid_edge_expected;
  int watchdog_cycles;

  // ring edge offsets within a REF period, from the model's widths
  real offset[7];

  function automatic void make_offsets();
    offset[0] = 0.0;
    for (int f = 0; f < 6; f++) offset[f+1] = offset[f] + model.width[f];
  endfunction

  // register A's clock edge after REF for a lag
  function automatic real capture_after_ref(real lag);
    int k;
    k = model.ctrl.K_EDGE;
    return lag + offset[((k % 6) + 6) % 6] + PERIOD * $floor(k / 6.0);
  endfunction

  // Icarus 13 gets $isunknown wrong on a concatenation, so reduce instead
  function automatic bit has_unknown(logic [15:0] bits);
    return (^bits) === 1'bx;
  endfunction

  // expected power sequence
  `include "power_sequence.svh"
  int since_release = 0;
  bit release_clean = 1'b0;
  bit release_reported = 1'b0;
  bit stopping = 1'b0;

  always @(posedge ref_clk) begin : sequence_step
    power_sequence_step();
    if (rst_n) begin
      since_release++;
      if (en !== 1'b1) release_clean = 1'b0;
    end
    if (!awake_expected) stopping = 1'b1;
  end

  // rst_n clears the logic at once
  always @(negedge rst_n) begin
    power_sequence_reset();
    since_release = 0;
    release_clean = 1'b1;
    release_reported = 1'b0;
  end

  // From en falling to aen low, while the line is cleared
  real en_fell_at = -1.0;

  always @(negedge en) if (aen === 1'b1 && en_fell_at < 0.0) en_fell_at = $realtime;

  always @(negedge aen) begin : clear_time
    real cycles;
    if (en_fell_at >= 0.0 && rst_n === 1'b1) begin
      cycles = ($realtime - en_fell_at) / PERIOD;
      clears++;
      if (cycles > clear_cycles_max) clear_cycles_max = cycles;
      if (checking && cycles > CLEAR_CYCLES + 3) begin
        $display("%t: aen fell %0.2f cycles after en", $realtime, cycles);
        failures++;
      end
    end
    en_fell_at = -1.0;
  end

  // Clocks while off. After a falling REF edge with aen low, ref_clk must not rise on the next
  // edge, and if the synchronised en is low as well, only the en synchroniser may be clocked:
  // the sequencer clock and STOP stay low and the ring stays parked. The outputs are looked at
  // just after the edge and only while off, because an event on every clock edge costs the
  // bench about a tenth of its run time.
  bit quiet_window = 1'b0;
  bit gate_shut = 1'b0;

  always @(negedge ref_clk) begin
    quiet_window = !aen_expected && !en_seen[1];
    gate_shut = !aen_expected;
  end

  always @(posedge ref_clk)
    if (checking && gate_shut) begin : off_checks
      #0.01;
      if (model.ref_gated !== 1'b0) begin
        $display("%t: ref_clk ran with aen low", $realtime);
        failures++;
      end
      if (quiet_window) begin
        off_cycles++;
        if (model.ctrl.sequence_clock !== 1'b0 || model.stop !== 1'b0 || model.p !== 3'b111) begin
          $display("%t: sequencer clock %b, STOP %b and ring phases %b while off", $realtime,
                   model.ctrl.sequence_clock, model.stop, model.p);
          failures++;
        end
      end
    end

  // frame record, taken at the launch
  real launch_time;
  real frame_lag;
  real frame_delay;
  real frame_temp;
  bit frame_stop;
  bit frame_live = 1'b0;
  bit frame_clean = 1'b0;
  bit frame_reported = 1'b0;
  int launches = 0;
  int since_launch = 0;
  int reset_cycles = 0;
  bit start_before = 1'b0;
  bit reset_seen = 1'b0;
  logic [10:0] held_code = '0;
  logic held_ovf = 1'b0;
  event frame_end;

  always @(negedge rst_n) reset_seen = 1'b1;

  // checks mid-cycle, clear of the edges
  always @(negedge ref_clk) begin : checks
    bit at_load;
    bit expect_valid;

    if (!rst_n) reset_seen = 1'b1;

    // launch, counted in the run it belongs to
    if (start && !start_before) begin
      if (frame_live && frame_clean && since_launch != FRAME - 1) begin
        $display("%t: launch %0d cycles after the last", $realtime, since_launch + 1);
        failures++;
      end
      if (reset_cycles < LINE_RESET_CYCLES) begin
        $display("%t: launch after %0d line reset cycles", $realtime, reset_cycles);
        failures++;
      end
      launches++;
      if (checking && launches == 1 && since_run != LAUNCH_AFTER_RUN) begin
        $display("%t: first launch %0d edges after run, not %0d", $realtime, since_run,
                 LAUNCH_AFTER_RUN);
        failures++;
      end
      launch_time = model.launch_ns;
      frame_lag = model.lag_ns;
      frame_delay = model.delay_ns;
      frame_temp = model.temp_c;
      frame_stop = model.stop_enabled;
      if (launch_time != $realtime - PERIOD / 2) begin
        $display("%t: model launch at %0.6f ns", $realtime, launch_time);
        failures++;
      end
      since_launch = 0;
      frame_live = 1'b1;
      frame_clean = 1'b1;
      frame_reported = launches > prime_frames;
    end else begin
      since_launch++;
    end
    if (!start && since_launch < LOAD_CYCLE) frame_live = 1'b0;
    reset_cycles = lrst ? reset_cycles + 1 : 0;
    start_before = start;
    at_load = frame_live && since_launch == LOAD_CYCLE;

    // A reset clears valid at once. A frame whose load edge still finds run_next high is
    // reported, because run falls only on the next edge.
    expect_valid = at_load && frame_reported && frame_clean && !reset_seen;
    if (reset_seen) begin
      held_code = '0;
      held_ovf = 1'b0;
    end

    if (checking && has_unknown({start, lrst, aen, code, valid, ovf})) begin
      $display("%t: unknown output", $realtime);
      unknowns++;
    end

    if (checking && aen !== aen_expected) begin
      $display("%t: aen=%b, expected %b", $realtime, aen, aen_expected);
      failures++;
    end

    // line and strobe idle in reset or while run is low
    if (checking && (!rst_n || !run_expected) && {start, lrst, valid} !== 3'b010) begin
      $display("%t: start=%b lrst=%b valid=%b while stopped", $realtime, start, lrst, valid);
      failures++;
    end

    if (checking) begin
      if (valid !== expect_valid) begin
        if (valid === 1'b1)
          $display("%t: valid=1 %0d cycles after launch %0d of the run", $realtime, since_launch,
                   launches);
        else
          $display("%t: valid=%b, no strobe for frame %0d launched at %0.3f ns", $realtime, valid,
                   launches, launch_time);
        failures++;
      end
      if (valid === 1'b1) begin
        check_code();
        if (launches == prime_frames + 1) begin
          first_valids++;
          if (since_run != LAUNCH_AFTER_RUN + prime_frames * FRAME + LOAD_CYCLE) begin
            $display("%t: first valid %0d edges after run", $realtime, since_run);
            failures++;
          end
        end
        if (release_clean && !release_reported) begin
          release_valids++;
          first_valid_edge = since_release;
          if (since_release != first_valid_edge_expected) begin
            $display("%t: first valid on edge %0d after the release, not %0d", $realtime,
                     since_release, first_valid_edge_expected);
            failures++;
          end
        end
        release_reported = 1'b1;
        held_code = code;
        held_ovf = ovf;
      end else if ({code, ovf} !== {held_code, held_ovf}) begin
        $display("%t: code %0d ovf %b without a valid, %0d ovf %b held", $realtime, code, ovf,
                 held_code, held_ovf);
        failures++;
        held_code = code;
        held_ovf = ovf;
      end
      if (at_load && !frame_reported && frame_clean && !reset_seen) primes++;
      if (at_load && frame_reported && !expect_valid) interrupted++;
    end

    // a stop in this half cycle starts a new run
    if (at_load) -> frame_end;
    if (reset_seen || stopping) begin
      frame_clean = 1'b0;
      launches = 0;
    end
    stopping = 1'b0;
    reset_seen = 1'b0;
  end

  // expected code from the frame's own STOP time and the ring's edges
  task automatic check_code();
    real stop_after;
    real position;
    real remainder;
    real capture;
    int cycle;
    int state;
    int expected;
    int neighbour;
    bit late;

    conversions++;
    stop_after = frame_delay;
    capture = capture_after_ref(frame_lag);
    capture_low = capture < capture_low ? capture : capture_low;
    capture_high = capture > capture_high ? capture : capture_high;
    temp_low = frame_temp < temp_low ? frame_temp : temp_low;
    temp_high = frame_temp > temp_high ? frame_temp : temp_high;

    late = stop_after > WINDOW_END + NEAR_EDGE;
    if (!frame_stop || late) begin
      overflows++;
      if (late) window_late++;
      if (ovf !== 1'b1 || code !== 11'd0) begin
        $display("%t: no stop in the window (after %0.6f ns), got code %0d ovf %b", $realtime,
                 stop_after, code, ovf);
        failures++;
      end
      return;
    end

    // a STOP within 1 ps of the window's end may go either way
    if (stop_after > WINDOW_END - NEAR_EDGE && ovf === 1'b1 && code === 11'd0) begin
      near_edges++;
      return;
    end
    if (stop_after > WINDOW_END - 2 * PERIOD) window_last++;

    // the STOP that reached the logic must be this frame's own edge
    if (model.stop_ns < 0.0 || model.stop_ns - launch_time - stop_after > NEAR_EDGE ||
        stop_after - (model.stop_ns - launch_time) > NEAR_EDGE) begin
      $display("%t: STOP at %0.6f ns, the frame's edge due at %0.6f ns", $realtime,
               model.stop_ns, launch_time + stop_after);
      failures++;
    end

    position = stop_after - frame_lag;
    cycle = int'($floor(position / PERIOD));
    remainder = position - cycle * PERIOD;
    state = 0;
    while (state < 5 && remainder >= offset[state+1]) state++;
    expected = 6 * cycle + state;

    neighbour = expected;
    if (remainder - offset[state] < NEAR_EDGE) neighbour = expected - 1;
    else if (offset[state+1] - remainder < NEAR_EDGE) neighbour = expected + 1;
    if (neighbour != expected) near_edges++;
    else if (remainder - offset[state] < 0.01) state_first[state]++;
    else if (offset[state+1] - remainder < 0.01) state_last[state]++;
    if (cycle == 0 && neighbour == expected && remainder < 0.01) window_first++;

    if (ovf !== 1'b0 || (code !== 11'(expected) && code !== 11'(neighbour))) begin
      $display("%t: T=%0.2f lag=%0.4f stop %0.6f ns after launch, code %0d ovf %b, expected %0d",
               $realtime, frame_temp, frame_lag, stop_after, code, ovf, expected);
      failures++;
    end
  endtask

  // watchdog-bounded wait for frame ends, priming frames included
  task automatic run_frames(int frames);
    repeat (frames) begin
      fork
        @(frame_end);
        begin
          repeat (watchdog_cycles) @(posedge ref_clk);
          $display("%t: no frame end in %0d cycles", $realtime, watchdog_cycles);
          failures++;
        end
      join_any
      disable fork;
    end
  endtask

  // from a release through the first reported frame
  task automatic run_primed();
    run_frames(prime_frames + 1);
  endtask

  // sub-cycle offsets stay at least 0.1 ns clear of both REF edges
  function automatic real mid_cycle();
    real offset;
    offset = 0.1 + $urandom_range(7600) * 1.0e-3;
    return offset < PERIOD / 2 - 0.1 ? offset : offset + 0.2;
  endfunction

  task automatic pause_cycles(int cycles);
    repeat (cycles) @(posedge ref_clk);
    #(mid_cycle());
  endtask

  // settings for the next frame, applied at a frame's end, five cycles before the launch
  function automatic real lag_for_capture(real temp, real capture);
    return capture - capture_after_ref(model.lag_at(temp));
  endfunction

  function automatic void place_stop(real temp, real tm);
    model.delay_shift_ns = tm + model.lag_at(temp) + model.lag_shift_ns - model.delay_at(temp);
  endfunction

  function automatic void settle(real temp, real capture);
    model.temp_c = temp;
    model.lag_shift_ns = lag_for_capture(temp, capture);
    model.delay_shift_ns = 0.0;
    model.stop_enabled = 1'b1;
  endfunction

  function automatic real random_temp();
    return -20.0 + $urandom_range(120000) * 1.0e-3;
  endfunction

  function automatic real random_capture();
    return CAPTURE_EARLY + $urandom_range(5000) * 1.0e-3;
  endfunction

  // Drop rst_n or en in a chosen cycle of the next frame, then check the frames after it. That
  // frame's STOP is moved by 1.5 LSB, so a code it loads can't pass for the one held.
  localparam real INTERRUPTED_SHIFT = 2.0;

  int chosen_cycles[12] = '{0, 1, 100, 238, 239, 240, 241, 242, 243, 244, 246, 247};

  task automatic interrupt(bit use_reset, int at_cycle, int hold_cycles, real temp);
    settle(temp, random_capture());
    run_frames(1);
    model.delay_shift_ns = INTERRUPTED_SHIFT;
    repeat (FRAME - LOAD_CYCLE + at_cycle) @(posedge ref_clk);
    #(mid_cycle());
    if (use_reset) rst_n = 1'b0;
    else en = 1'b0;
    pause_cycles(hold_cycles);
    rst_n = 1'b1;
    en = 1'b1;
    run_primed();
  endtask

  // the cycle just before or just after STOP, so the edge is still in the line or has just left it
  task automatic interrupt_near_stop(bit use_reset, bit after_stop);
    real temp;
    int stop_cycle;
    temp = random_temp();
    stop_cycle = int'($floor((model.delay_at(temp) + INTERRUPTED_SHIFT) / PERIOD));
    interrupt(use_reset, after_stop ? stop_cycle + 1 : stop_cycle - 1, $urandom_range(12, 1), temp);
  endtask

  // The MCU drops en soon after a valid and reads the result later. The per-cycle checks
  // cover the hold as well, this one names the case.
  task automatic read_after_stop(int after_cycles, int off_cycles, bit stop_enabled);
    logic [10:0] reported;
    logic reported_ovf;
    settle(random_temp(), random_capture());
    model.stop_enabled = stop_enabled;
    fork
      @(posedge valid);
      begin
        repeat (wake_cycles + (prime_frames + 2) * FRAME) @(posedge ref_clk);
        $display("%t: no valid to read back", $realtime);
        failures++;
      end
    join_any
    disable fork;
    pause_cycles(after_cycles);
    reported = code;
    reported_ovf = ovf;
    en = 1'b0;
    model.stop_enabled = 1'b1;
    pause_cycles(off_cycles);
    held_reads++;
    if ({code, ovf} !== {reported, reported_ovf}) begin
      $display("%t: read %0d ovf %b with en low, %0d ovf %b was reported", $realtime, code, ovf,
               reported, reported_ovf);
      failures++;
    end
    en = 1'b1;
    run_primed();
  endtask

  // en high for fewer cycles than reach a reported frame, then low again
  task automatic short_enable(int high_cycles, int low_cycles);
    pause_cycles(2);
    en = 1'b0;
    pause_cycles(3);
    en = 1'b1;
    if (high_cycles == 0) #0.05;
    else pause_cycles(high_cycles);
    en = 1'b0;
    short_enables++;
    pause_cycles(low_cycles);
    en = 1'b1;
    run_primed();
  endtask

  // en low until the analog is off, then high again
  task automatic power_cycle();
    pause_cycles(2);
    en = 1'b0;
    while (aen !== 1'b0) pause_cycles(1);
    pause_cycles(2);
    en = 1'b1;
  endtask

  // rst_n or en dropped on a chosen edge after en rises from off
  task automatic cut_after_enable(bit use_reset, int at_edge, int hold_cycles);
    power_cycle();
    repeat (at_edge) @(posedge ref_clk);
    #(mid_cycle());
    if (use_reset) rst_n = 1'b0;
    else en = 1'b0;
    pause_cycles(hold_cycles);
    rst_n = 1'b1;
    en = 1'b1;
    run_primed();
  endtask

  // en high for this many REF edges: none, a few around aen, run, the first launch and a frame
  int short_highs[10];

  // edges after en rises from off: around aen, the end of the wake and run, and in the priming
  int wake_edges[8];
  int prime_edges[3];

  function automatic void make_cut_edges();
    short_highs = '{0, 1, 2, 3, 4, 100, AEN_RISE_EDGE + wake_cycles, first_launch_edge, 246, 247};
    wake_edges = '{1, 2, 3, 4, AEN_RISE_EDGE + wake_cycles - 1, AEN_RISE_EDGE + wake_cycles,
                   AEN_RISE_EDGE + wake_cycles + 1, first_launch_edge - 1};
    prime_edges = '{first_launch_edge, first_launch_edge + FRAME, first_valid_edge_expected - 2};
  endfunction

  int seed = 20261223;

  initial begin : schedule
    real capture;
    real temp;
    real tm;
    int steps;
    void'($value$plusargs("seed=%d", seed));
    if (!$value$plusargs("steps=%d", steps)) steps = 101;
    void'($urandom(seed));
    #0.001;
    make_offsets();
    prime_frames = model.ctrl.PRIME_FRAMES;
    wake_cycles = model.ctrl.WAKE_CYCLES;
    first_launch_edge = AEN_RISE_EDGE + wake_cycles + LAUNCH_AFTER_RUN;
    first_valid_edge_expected = first_launch_edge + prime_frames * FRAME + LOAD_CYCLE;
    watchdog_cycles = wake_cycles + 2 * FRAME + 100;
    make_cut_edges();

    rst_n = 1'b0;
    settle(27.0, capture_after_ref(model.lag_at(27.0)));
    #0.001 checking = 1'b1;
    pause_cycles(3);
    rst_n = 1'b1;
    run_frames(prime_frames);

    // temperature range at the fitted lag and delay
    for (int step = 0; step <= 24; step++) begin
      temp = -20.0 + 5.0 * step;
      model.temp_c = temp;
      run_frames(2);
    end
    repeat (16) begin
      model.temp_c = random_temp();
      run_frames(1);
    end

    // lag sweep, STOP at both ends of every fine state and of the window
    for (int step = 0; step < steps; step++) begin
      capture = CAPTURE_EARLY + (CAPTURE_LATE - CAPTURE_EARLY) * step / (steps - 1);
      temp = random_temp();
      settle(temp, capture);
      run_frames(1);
      for (int f = 0; f < 6; f++) begin
        tm = PERIOD * $urandom_range(239, 1);
        place_stop(temp, tm + offset[f] + 0.002);
        run_frames(1);
        place_stop(temp, tm + offset[f] + 0.01 + (offset[f+1] - offset[f] - 0.02) *
                   $urandom_range(1000) * 1.0e-3);
        run_frames(1);
        place_stop(temp, tm + offset[f+1] - 0.002);
        run_frames(1);
      end
      place_stop(temp, 0.002);
      run_frames(1);
      model.delay_shift_ns = WINDOW_END - 0.002 - model.delay_at(temp);
      run_frames(1);
      model.delay_shift_ns = WINDOW_END + 0.002 - model.delay_at(temp);
      run_frames(1);
      model.delay_shift_ns = 0.0;
      model.stop_enabled = 1'b0;
      run_frames(1);
      model.stop_enabled = 1'b1;
    end

    // reset and enable dropped at chosen cycles of the frame, then at random ones
    for (int use_reset = 0; use_reset < 2; use_reset++)
      foreach (chosen_cycles[i]) interrupt(use_reset, chosen_cycles[i], 1 + i % 5, random_temp());
    for (int use_reset = 0; use_reset < 2; use_reset++)
      for (int trial = 0; trial < 6; trial++) interrupt_near_stop(use_reset, trial % 2);
    for (int trial = 0; trial < 40; trial++)
      interrupt($urandom_range(1), $urandom_range(FRAME - 1, 0), $urandom_range(12, 1),
                random_temp());

    // results read back after en falls, an overflow among them
    for (int after = 0; after < 4; after++) read_after_stop(after, FRAME, 1'b1);
    read_after_stop(1, FRAME, 1'b0);
    read_after_stop(1, 2 * FRAME + 17, 1'b1);

    // en pulses shorter than a frame, and some ending inside the priming frames
    foreach (short_highs[i]) short_enable(short_highs[i], 1 + i % 4);
    for (int trial = 0; trial < 6; trial++)
      short_enable($urandom_range(FRAME - 1), $urandom_range(12, 1));
    for (int trial = 0; trial < 4; trial++)
      short_enable($urandom_range(first_valid_edge_expected - 2, FRAME), $urandom_range(12, 1));

    // rst_n or en inside the wake, on its first and last edges among others
    for (int use_reset = 0; use_reset < 2; use_reset++) begin
      foreach (wake_edges[i]) begin
        cut_after_enable(use_reset, wake_edges[i], 1 + i % 5);
        wakes_cut++;
      end
      for (int trial = 0; trial < 4; trial++) begin
        cut_after_enable(use_reset, $urandom_range(first_launch_edge - 1, 1),
                         $urandom_range(12, 1));
        wakes_cut++;
      end
    end

    // rst_n or en inside the priming frames
    for (int use_reset = 0; use_reset < 2; use_reset++) begin
      foreach (prime_edges[i]) begin
        cut_after_enable(use_reset, prime_edges[i], 1 + i % 3);
        primes_cut++;
      end
      for (int trial = 0; trial < 4; trial++) begin
        cut_after_enable(use_reset, $urandom_range(first_valid_edge_expected - 2,
                                                   first_launch_edge), $urandom_range(12, 1));
        primes_cut++;
      end
    end

    checking = 1'b0;
    coverage();

    $display("conversions = %0d", conversions);
    $display("overflows = %0d", overflows);
    $display("near_edges = %0d", near_edges);
    $display("interrupted = %0d", interrupted);
    $display("primes = %0d", primes);
    $display("first_valids = %0d", first_valids);
    $display("held_reads = %0d", held_reads);
    $display("short_enables = %0d", short_enables);
    $display("primes_cut = %0d", primes_cut);
    $display("wakes_cut = %0d", wakes_cut);
    $display("clears = %0d", clears);
    $display("clear_cycles_max = %0d", int'($ceil(clear_cycles_max)));
    $display("off_cycles = %0d", off_cycles);
    $display("release_valids = %0d", release_valids);
    $display("first_valid_edge = %0d", first_valid_edge);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

  // every case the bench aims at must have been checked
  task automatic coverage();
    for (int f = 0; f < 6; f++) begin
      $display("state %0d: %0d at its first edge, %0d at its last", f, state_first[f],
               state_last[f]);
      if (state_first[f] == 0 || state_last[f] == 0) begin
        $display("state %0d not reached at both edges", f);
        failures++;
      end
    end
    $display("window: %0d at the first edge, %0d in the last cycles, %0d late", window_first,
             window_last, window_late);
    if (window_first == 0 || window_last == 0 || window_late == 0) begin
      $display("window ends not reached");
      failures++;
    end
    $display("capture %0.3f to %0.3f ns, temperature %0.2f to %0.2f C", capture_low,
             capture_high, temp_low, temp_high);
    if (capture_low > CAPTURE_EARLY + 0.001 || capture_high < CAPTURE_LATE - 0.001 ||
        temp_low > -20.0 || temp_high < 100.0) begin
      $display("capture or temperature range not covered");
      failures++;
    end
    $display("priming: %0d frames, %0d first valids, %0d cut", primes, first_valids, primes_cut);
    if ((prime_frames > 0 && primes == 0) || first_valids == 0 || interrupted == 0) begin
      $display("priming frames, first valids or interrupted frames not reached");
      failures++;
    end
    $display("power: %0d wakes cut, %0d clears, %0d off cycles, %0d first valids after a release",
             wakes_cut, clears, off_cycles, release_valids);
    if (wakes_cut == 0 || clears == 0 || off_cycles == 0 || release_valids == 0) begin
      $display("wake cuts, clears, off cycles or first valids after a release not reached");
      failures++;
    end
  endtask

endmodule
