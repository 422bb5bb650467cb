`timescale 1ns / 1fs

// Reset test: every output of the logic, through the model, known from reset through the first valid
module reset_tb;

  localparam real PERIOD = 8.0;
  localparam int COPIES = 8;
  localparam int FRAME = 248;
  localparam int AFTER_VALID_CYCLES = 8;

  // two synchroniser edges and aen, the wake, the line reset cycles 243 to 247, the priming
  // frames, then cycle 243
  localparam int AEN_RISE_EDGE = 3;
  localparam int LOAD_CYCLE = 243;

  logic ref_clk = 1'b0;

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  int failures = 0;
  int unknowns = 0;
  int samples = 0;
  int finished = 0;

  // Icarus 13 gets $isunknown wrong on a concatenation, so reduce instead
  function automatic bit has_unknown(logic [15:0] bits);
    return (^bits) === 1'bx;
  endfunction

  // Copy 0 has rst_n low from power-up with no edge, the others assert it at odd times. Some
  // raise en only after the release, one never sees a STOP.
  for (genvar i = 0; i < COPIES; i++) begin : copy
    localparam real ASSERT_AT = 0.7 + 5.3 * i;
    localparam int HOLD_CYCLES = 1 + i % 4;
    localparam int EN_LATE_CYCLES = (i % 3 == 2) ? 3 + i : 0;
    localparam real TEMP = -20.0 + 120.0 * i / (COPIES - 1);
    localparam real CAPTURE = 2.0 + 5.0 * ((3 * i) % COPIES) / (COPIES - 1);

    logic rst_n = (i == 0) ? 1'b0 : 1'b1;
    logic en = (EN_LATE_CYCLES == 0) ? 1'b1 : 1'b0;
    logic [10:0] code;
    logic valid;
    logic ovf;
    logic start;
    logic lrst;
    logic aen;
    bit checking = 1'b0;
    bit reported = 1'b0;
    int edges = 0;
    int first_valid_edge;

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

    // REF edges with rst_n and en both high
    always @(posedge ref_clk) edges = (rst_n === 1'b1 && en === 1'b1) ? edges + 1 : 0;

    always @(negedge rst_n) edges = 0;

    initial begin : steps
      #0.001;
      first_valid_edge = AEN_RISE_EDGE + model.ctrl.WAKE_CYCLES + FRAME - LOAD_CYCLE +
                         model.ctrl.PRIME_FRAMES * FRAME + LOAD_CYCLE;
      model.temp_c = TEMP;
      model.lag_shift_ns = CAPTURE - model.lag_at(TEMP);
      model.stop_enabled = (i != COPIES - 1);

      // assert, then start checking
      if (i == 0) begin
        @(posedge ref_clk);
      end else begin
        #(ASSERT_AT - $realtime) rst_n = 1'b0;
      end
      #0.001 checking = 1'b1;

      // release clear of the edges, en late on some copies
      repeat (HOLD_CYCLES) @(posedge ref_clk);
      #(0.3 + 0.9 * i);
      rst_n = 1'b1;
      if (EN_LATE_CYCLES > 0) begin
        repeat (EN_LATE_CYCLES) @(posedge ref_clk);
        #2.5 en = 1'b1;
      end

      // through the priming frames and the first reported one
      fork
        begin
          @(posedge valid);
          reported = 1'b1;
          if (edges != first_valid_edge) begin
            $display("%t copy %0d: first valid on edge %0d after the release, not %0d", $realtime,
                     i, edges, first_valid_edge);
            failures++;
          end
          repeat (AFTER_VALID_CYCLES) @(posedge ref_clk);
          #0.001;
        end
        begin
          repeat (first_valid_edge + 16) @(posedge ref_clk);
          $display("%t copy %0d: no valid strobe in %0d cycles", $realtime, i,
                   first_valid_edge + 16);
          failures++;
        end
      join_any
      disable fork;
      checking = 1'b0;
      finished++;
    end

    // on both REF edges, just after the logic has settled, and on every output change
    task automatic check(string where);
      if (!checking) return;
      samples++;
      if (has_unknown({start, lrst, aen, code, valid, ovf})) begin
        $display("%t copy %0d %s: start=%b lrst=%b aen=%b code=%b valid=%b ovf=%b", $realtime, i,
                 where, start, lrst, aen, code, valid, ovf);
        unknowns++;
      end
      if (!rst_n && {start, lrst, aen, code, valid, ovf} !==
          {1'b0, 1'b1, 1'b0, 11'd0, 1'b0, 1'b0}) begin
        $display("%t copy %0d: outputs not idle in reset", $realtime, i);
        failures++;
      end
      if (aen !== (edges >= AEN_RISE_EDGE)) begin
        $display("%t copy %0d: aen=%b on edge %0d with en high", $realtime, i, aen, edges);
        failures++;
      end
      if (!reported && {code, ovf} !== 12'd0) begin
        $display("%t copy %0d: code %0d ovf %b before the first valid", $realtime, i, code, ovf);
        failures++;
      end
    endtask

    always @(posedge ref_clk) #0.001 check("after rising REF");

    always @(negedge ref_clk) #0.001 check("after falling REF");

    always @(start or lrst or aen or code or valid or ovf) #0 check("on a change");

    // aen rises on the third edge with rst_n and en high, and ref_clk runs from the next one
    bit gate_open = 1'b0;

    always @(negedge ref_clk) gate_open = edges >= AEN_RISE_EDGE;

    always @(posedge model.ref_gated)
      if (checking && !gate_open) begin
        $display("%t copy %0d: ref_clk ran before aen", $realtime, i);
        failures++;
      end
  end

  initial begin : summary
    wait (finished == COPIES);
    $display("samples = %0d", samples);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
