`timescale 1ns / 1fs

// Self-checking bench of tsense_ctrl with a behavioural ring, every K_EDGE in parallel
module tsense_ctrl_tb;

  localparam real PERIOD = 8.0;
  localparam real LSB = PERIOD / 6.0;
  parameter int K_LOW = -4;
  parameter int K_HIGH = 5;
  localparam int COPIES = K_HIGH - K_LOW + 1;
  localparam int WINDOW_CYCLES = 240;
  localparam int LOAD_CYCLE = 243;
  localparam int FRAME = 248;
  localparam int CLEAR_CYCLES = 4;
  localparam real NEAR_EDGE = 0.001;

  // run comes WAKE_CYCLES after aen, then the line reset cycles 243 to 247
  localparam int LAUNCH_AFTER_RUN = FRAME - LOAD_CYCLE;

  // stimulus, ref_clk being the ungated reference
  logic ref_clk = 1'b1;
  logic rst_n = 1'b1;
  logic en = 1'b1;
  logic stop = 1'b0;
  logic [2:0] p = 3'b011;
  real lag = 4.0;
  int seed = 20261222;

  // results
  int failures = 0;
  int unknowns = 0;
  int conversions = 0;
  int overflows = 0;
  int near_edges = 0;
  bit checking = 1'b0;

  // frame record shared by every copy
  real launch_time = -1.0;
  real stop_time = -1.0;
  bit stop_sent = 1'b0;

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  // wake, from the logic's own parameter
  int wake_cycles;

  // expected power sequence
  `include "power_sequence.svh"
  bit stopping = 1'b0;

  always @(posedge ref_clk) begin : sequence_step
    power_sequence_step();
    stopping = !awake_expected;
  end

  always @(negedge rst_n) power_sequence_reset();

  // Icarus 13 gets $isunknown wrong on a concatenation, so reduce instead
  function automatic bit has_unknown(logic [15:0] bits);
    return (^bits) === 1'bx;
  endfunction

  // ring locked to the reference with its p0 rising edge lag after each REF edge
  function automatic logic [2:0] ring_state(int f);
    case (f)
      0: return 3'b011;
      1: return 3'b001;
      2: return 3'b101;
      3: return 3'b100;
      4: return 3'b110;
      default: return 3'b010;
    endcase
  endfunction

  initial begin : ring
    longint edge_index;
    real edge_time;
    edge_index = 0;
    forever begin
      edge_time = lag + edge_index * LSB;
      if (edge_time <= $realtime) begin
        edge_index = longint'($floor(($realtime - lag) / LSB)) + 1;
        edge_time = lag + edge_index * LSB;
      end
      #(edge_time - $realtime);
      p = ring_state(int'(edge_index % 6));
      edge_index++;
    end
  end

  // copies under test
  logic [COPIES-1:0] start;
  logic [COPIES-1:0] lrst;
  logic [COPIES-1:0] aen;
  logic [COPIES-1:0] valid;
  logic [COPIES-1:0] ovf;
  logic [COPIES-1:0][10:0] code;

  for (genvar i = 0; i < COPIES; i++) begin : copy
    localparam int K = K_LOW + i;

    // the analog top's dlclkp on the reference, without delay
    logic gate_enable;
    logic gate_open;
    logic gated_clock;

    assign gate_enable = aen[i];

    always_latch if (!ref_clk) gate_open = gate_enable;

    assign gated_clock = ref_clk & gate_open;

    tsense_ctrl #(
        .K_EDGE(K)
    ) dut (
        .ref_clk(gated_clock),
        .ref_sync(ref_clk),
        .rst_n(rst_n),
        .en(en),
        .p(p),
        .stop(stop),
        .start(start[i]),
        .lrst(lrst[i]),
        .aen(aen[i]),
        .code(code[i]),
        .valid(valid[i]),
        .ovf(ovf[i])
    );

    int since_launch = 0;
    int reset_cycles = 0;
    int launches = 0;
    int prime_frames;
    bit frame_live = 1'b0;
    bit frame_clean = 1'b0;
    bit frame_reported = 1'b0;
    bit start_before = 1'b0;
    bit reset_seen = 1'b0;
    bit gate_shut = 1'b0;
    logic [10:0] held_code = '0;
    logic held_ovf = 1'b0;

    initial prime_frames = dut.PRIME_FRAMES;

    function automatic bit applies();
      real capture;
      capture = lag + K * LSB;
      return capture >= 2.0 && capture <= 7.0;
    endfunction

    always @(negedge rst_n) reset_seen = 1'b1;

    // ref_clk stays low through every cycle that starts with aen low
    always @(posedge gated_clock)
      if (checking && gate_shut) begin
        $display("%t K=%0d: ref_clk ran with aen low", $realtime, K);
        failures++;
      end

    // bookkeeping mid-cycle, clear of the edges
    always @(negedge ref_clk) begin : checks
      bit at_load;
      bit expect_valid;

      if (!rst_n) reset_seen = 1'b1;

      // launch, counted in the run it belongs to
      if (start[i] && !start_before) begin
        if (frame_live && frame_clean && since_launch != FRAME - 1) begin
          $display("%t K=%0d: launch after %0d cycles", $realtime, K, since_launch + 1);
          failures++;
        end
        if (reset_cycles < 4) begin
          $display("%t K=%0d: launch after %0d line reset cycles", $realtime, K, reset_cycles);
          failures++;
        end
        launches++;
        if (checking && launches == 1 && since_run != LAUNCH_AFTER_RUN) begin
          $display("%t K=%0d: first launch %0d edges after run", $realtime, K, since_run);
          failures++;
        end
        since_launch = 0;
        frame_live = 1'b1;
        frame_clean = 1'b1;
        frame_reported = launches > prime_frames;
      end else begin
        since_launch++;
      end
      if (!start[i] && since_launch < LOAD_CYCLE) frame_live = 1'b0;
      reset_cycles = lrst[i] ? reset_cycles + 1 : 0;
      start_before = start[i];
      at_load = frame_live && since_launch == LOAD_CYCLE;
      gate_shut = !aen_expected;

      // a load edge that still finds run_next high leaves the strobe
      expect_valid = at_load && frame_reported && frame_clean && !reset_seen;
      if (reset_seen) begin
        held_code = '0;
        held_ovf = 1'b0;
      end

      if (checking && has_unknown({start[i], lrst[i], aen[i], code[i], valid[i], ovf[i]})) begin
        $display("%t K=%0d: unknown output", $realtime, K);
        unknowns++;
      end

      if (checking && aen[i] !== aen_expected) begin
        $display("%t K=%0d: aen=%b, expected %b", $realtime, K, aen[i], aen_expected);
        failures++;
      end

      // line and strobe idle in reset or while run is low
      if (checking && (!rst_n || !run_expected) &&
          {start[i], lrst[i], valid[i]} !== 3'b010) begin
        $display("%t K=%0d: line or valid active while stopped", $realtime, K);
        failures++;
      end

      if (checking) begin
        if (valid[i] !== expect_valid) begin
          $display("%t K=%0d: valid=%b %0d cycles after launch %0d of the run", $realtime, K,
                   valid[i], since_launch, launches);
          failures++;
        end
        if (valid[i] === 1'b1) begin
          if (launches == prime_frames + 1 &&
              since_run != LAUNCH_AFTER_RUN + prime_frames * FRAME + LOAD_CYCLE) begin
            $display("%t K=%0d: first valid %0d edges after run", $realtime, K, since_run);
            failures++;
          end
          if (applies()) check_code();
          held_code = code[i];
          held_ovf = ovf[i];
        end else if ({code[i], ovf[i]} !== {held_code, held_ovf}) begin
          $display("%t K=%0d: code %0d ovf %b without a valid, %0d ovf %b held", $realtime, K,
                   code[i], ovf[i], held_code, held_ovf);
          failures++;
          held_code = code[i];
          held_ovf = ovf[i];
        end
      end

      // a stop in this half cycle starts a new run
      if (reset_seen || stopping) begin
        frame_clean = 1'b0;
        launches = 0;
      end
      reset_seen = 1'b0;
    end

    task automatic check_code();
      real position;
      int expected;
      int neighbour;
      bit near;
      conversions++;
      if (!stop_sent) begin
        overflows++;
        if (ovf[i] !== 1'b1 || code[i] !== 11'd0) begin
          $display("%t K=%0d: no stop, got code %0d ovf %b", $realtime, K, code[i], ovf[i]);
          failures++;
        end
        return;
      end
      position = (stop_time - launch_time - lag) / LSB;
      expected = int'($floor(position));
      neighbour = expected;
      near = 1'b0;
      if (position - expected < NEAR_EDGE / LSB) begin
        neighbour = expected - 1;
        near = 1'b1;
      end else if (expected + 1 - position < NEAR_EDGE / LSB) begin
        neighbour = expected + 1;
        near = 1'b1;
      end
      if (near) near_edges++;
      if (ovf[i] !== 1'b0 || (code[i] !== 11'(expected) && code[i] !== 11'(neighbour))) begin
        $display("%t K=%0d lag=%0.3f: stop at %0.6f ns, code %0d ovf %b, expected %0d",
                 $realtime, K, lag, stop_time - launch_time, code[i], ovf[i], expected);
        failures++;
      end
    endtask
  end

  // stop source standing in for the delay line
  initial begin : stop_source
    forever begin
      @(posedge start[0]);
      launch_time = $realtime;
      stop_sent = 1'b0;
      fork
        send_stop();
        @(posedge lrst[0]);
      join_any
      disable fork;
      #2 stop = 1'b0;
    end
  end

  task automatic send_stop();
    int choice;
    longint offset_fs;
    longint earliest_fs;
    longint span_fs;
    choice = $urandom_range(99);
    if (choice < 5) begin
      @(posedge lrst[0]);
      return;
    end
    earliest_fs = longint'(lag * 1.0e6) + 1;
    span_fs = longint'(WINDOW_CYCLES * PERIOD * 1.0e6) - earliest_fs - 1;
    if (choice < 10) begin  // first ring cycle
      span_fs = longint'(PERIOD * 1.0e6);
    end else if (choice < 15) begin  // last cycle of the window
      earliest_fs += span_fs - longint'(PERIOD * 1.0e6);
      span_fs = longint'(PERIOD * 1.0e6);
    end
    offset_fs = earliest_fs + (longint'($urandom) * 64'd4096 + $urandom_range(4095)) % span_fs;
    if (choice >= 15 && choice < 20) begin  // 1 to 3 ps either side of a ring edge
      offset_fs = longint'(lag * 1.0e6 + $floor((offset_fs - lag * 1.0e6) / (LSB * 1.0e6)) * LSB * 1.0e6);
      offset_fs += (int'($urandom_range(1)) * 2 - 1) * int'($urandom_range(3000, 1001));
    end
    #(offset_fs * 1.0e-6 - ($realtime - launch_time));
    stop_time = $realtime;
    stop_sent = 1'b1;
    stop = 1'b1;
    if (choice >= 20 && choice < 25) begin  // a second edge must be ignored
      #1 stop = 1'b0;
      #(1 + $urandom_range(40)) stop = 1'b1;
    end
    @(posedge lrst[0]);
  endtask

  // sequence
  task automatic run_frames(int frames);
    repeat (frames) @(posedge valid[0] or posedge ovf[0]) @(negedge valid[0]);
  endtask

  // sub-cycle offsets stay at least 0.1 ns clear of both REF edges
  task automatic pause_cycles(int cycles);
    real offset;
    repeat (cycles) @(posedge ref_clk);
    offset = 0.1 + $urandom_range(7600) * 1.0e-3;
    #(offset < PERIOD / 2 - 0.1 ? offset : offset + 0.2);
  endtask

  initial begin : schedule
    int frames;
    if ($value$plusargs("seed=%d", seed)) $display("seed %0d", seed);
    if (!$value$plusargs("frames=%d", frames)) frames = 12;
    void'($urandom(seed));
    wake_cycles = copy[0].dut.WAKE_CYCLES;

    rst_n = 1'b0;
    #1 checking = 1'b1;
    for (int step = 0; step < 32; step++) begin
      rst_n = 1'b0;
      lag = 0.125 + step * 0.25 + (int'($urandom_range(1000)) - 500) * 1.0e-4;
      pause_cycles(3);
      rst_n = 1'b1;
      run_frames(frames);

      // reset inside a conversion
      pause_cycles($urandom_range(60, 230));
      rst_n = 1'b0;
      pause_cycles($urandom_range(1, 6));
      rst_n = 1'b1;
      run_frames(2);

      // enable dropped at any cycle, first in cycles 238 to 245 around the load
      pause_cycles(step < 8 ? FRAME - 6 + step : $urandom_range(0, FRAME - 1));
      en = 1'b0;
      pause_cycles($urandom_range(1, 12));
      en = 1'b1;
      run_frames(2);

      // en or rst_n dropped inside the wake, and an en pulse shorter than the wake
      en = 1'b0;
      pause_cycles(CLEAR_CYCLES + 4);
      en = 1'b1;
      pause_cycles($urandom_range(1, wake_cycles + 4));
      if (step % 2) rst_n = 1'b0;
      else en = 1'b0;
      pause_cycles($urandom_range(1, 6));
      en = 1'b1;
      pause_cycles($urandom_range(1, 12));
      en = 1'b0;
      pause_cycles($urandom_range(1, 6));
      rst_n = 1'b1;
      en = 1'b1;
      run_frames(1);
    end

    $display("conversions = %0d", conversions);
    $display("overflows = %0d", overflows);
    $display("near_edges = %0d", near_edges);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
