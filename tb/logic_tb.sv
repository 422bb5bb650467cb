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
  localparam int WATCHDOG_CYCLES = 600;

  // The first synchroniser flop samples the seen flag on the REF edge that ends cycle 240,
  // so a STOP before that edge is converted and a later one reads as ovf.
  localparam real WINDOW_END = 241 * PERIOD;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b1;
  logic [10:0] code;
  logic valid;
  logic ovf;
  logic start;
  logic lrst;

  tsense_model model (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .en(en),
      .code(code),
      .valid(valid),
      .ovf(ovf),
      .start(start),
      .lrst(lrst)
  );

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  // results
  int failures = 0;
  int unknowns = 0;
  int conversions = 0;
  int overflows = 0;
  int near_edges = 0;
  int interrupted = 0;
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
  function automatic bit has_unknown(logic [14:0] bits);
    return (^bits) === 1'bx;
  endfunction

  // frame record, taken at the launch
  real launch_time;
  real frame_lag;
  real frame_delay;
  real frame_temp;
  bit frame_stop;
  bit frame_live = 1'b0;
  bit frame_clean = 1'b0;
  int since_launch = 0;
  int reset_cycles = 0;
  int idle_cycles = 0;
  bit start_before = 1'b0;
  bit en_low_at_edge = 1'b0;
  bit reset_seen = 1'b0;
  event frame_end;

  always @(posedge ref_clk) if (en !== 1'b1) en_low_at_edge = 1'b1;

  always @(negedge rst_n) reset_seen = 1'b1;

  // checks mid-cycle, clear of the edges
  always @(negedge ref_clk) begin
    if (!rst_n) reset_seen = 1'b1;
    if (reset_seen || en_low_at_edge) frame_clean = 1'b0;

    if (start && !start_before) begin
      if (frame_live && frame_clean && since_launch != FRAME - 1) begin
        $display("%t: launch %0d cycles after the last", $realtime, since_launch + 1);
        failures++;
      end
      if (reset_cycles < LINE_RESET_CYCLES) begin
        $display("%t: launch after %0d line reset cycles", $realtime, reset_cycles);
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
    end else begin
      since_launch++;
    end
    if (!start && since_launch < LOAD_CYCLE) frame_live = 1'b0;
    reset_cycles = lrst ? reset_cycles + 1 : 0;
    start_before = start;
    idle_cycles = (!rst_n || !en) ? idle_cycles + 1 : 0;

    if (checking && has_unknown({start, lrst, code, valid, ovf})) begin
      $display("%t: unknown output", $realtime);
      unknowns++;
    end

    // held in reset or disabled
    if (checking && (!rst_n || idle_cycles > 2) &&
        ({start, lrst, code, valid, ovf} !== {1'b0, 1'b1, 11'd0, 1'b0, 1'b0})) begin
      $display("%t: outputs not idle while stopped", $realtime);
      failures++;
    end

    if (checking) begin
      if (frame_live && since_launch == LOAD_CYCLE) begin
        if (valid === 1'b1) check_code();
        else if (frame_clean) begin
          $display("%t: no valid strobe for the frame launched at %0.3f ns", $realtime,
                   launch_time);
          failures++;
        end else begin
          interrupted++;
        end
      end else if (valid !== 1'b0) begin
        $display("%t: valid=%b without a frame to report", $realtime, valid);
        failures++;
      end
    end

    if (frame_live && since_launch == LOAD_CYCLE) -> frame_end;
    en_low_at_edge = 1'b0;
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

  // watchdog-bounded wait for frame ends
  task automatic run_frames(int frames);
    repeat (frames) begin
      fork
        @(frame_end);
        begin
          repeat (WATCHDOG_CYCLES) @(posedge ref_clk);
          $display("%t: no frame end in %0d cycles", $realtime, WATCHDOG_CYCLES);
          failures++;
        end
      join_any
      disable fork;
    end
  endtask

  // sub-cycle offsets stay clear of both REF edges
  task automatic pause_cycles(int cycles);
    repeat (cycles) @(posedge ref_clk);
    #(0.1 + $urandom_range(7800) * 1.0e-3);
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

  // drop rst_n or en in a chosen cycle of the next frame, then check the frames after it
  int chosen_cycles[12] = '{0, 1, 100, 238, 239, 240, 241, 242, 243, 244, 246, 247};

  task automatic interrupt(bit use_reset, int at_cycle, int hold_cycles, real temp);
    settle(temp, random_capture());
    run_frames(1);
    repeat (FRAME - LOAD_CYCLE + at_cycle) @(posedge ref_clk);
    #(0.1 + $urandom_range(7800) * 1.0e-3);
    if (use_reset) rst_n = 1'b0;
    else en = 1'b0;
    pause_cycles(hold_cycles);
    rst_n = 1'b1;
    en = 1'b1;
    run_frames(2);
  endtask

  // the cycle just before or just after STOP, so the edge is still in the line or has just left it
  task automatic interrupt_near_stop(bit use_reset, bit after_stop);
    real temp;
    int stop_cycle;
    temp = random_temp();
    stop_cycle = int'($floor(model.delay_at(temp) / PERIOD));
    interrupt(use_reset, after_stop ? stop_cycle + 1 : stop_cycle - 1, $urandom_range(12, 1), temp);
  endtask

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

    rst_n = 1'b0;
    settle(27.0, capture_after_ref(model.lag_at(27.0)));
    #0.001 checking = 1'b1;
    pause_cycles(3);
    rst_n = 1'b1;
    run_frames(2);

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

    checking = 1'b0;
    coverage();

    $display("conversions = %0d", conversions);
    $display("overflows = %0d", overflows);
    $display("near_edges = %0d", near_edges);
    $display("interrupted = %0d", interrupted);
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
  endtask

endmodule
