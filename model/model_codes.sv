`timescale 1ns / 1fs

// Model codes at one temperature: vvp -n OUT +params=FILE +temp=27 +frames=2
module model_codes;

  localparam int FRAME = 248;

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

  always #4.0 ref_clk = ~ref_clk;

  initial begin : run
    real temp;
    int frames;
    int frame;

    if (!$value$plusargs("temp=%f", temp)) $fatal(1, "model_codes: give +temp=<C>");
    if (!$value$plusargs("frames=%d", frames)) $fatal(1, "model_codes: give +frames=<N>");
    model.temp_c = temp;

    // reset for a few cycles, released clear of the REF edge
    rst_n = 1'b0;
    #21.0 rst_n = 1'b1;

    // one line per valid, so frame 1 is the first after the priming frames
    frame = 0;
    while (frame < frames) begin
      fork
        @(posedge valid);
        begin
          repeat (model.ctrl.WAKE_CYCLES + (model.ctrl.PRIME_FRAMES + 2) * FRAME)
            @(posedge ref_clk);
          $fatal(1, "model_codes: no valid for frame %0d", frame + 1);
        end
      join_any
      disable fork;
      #1.0;
      frame++;
      $display("model temp=%0g frame=%0d code=%0d ovf=%0d tm_ns=%0.6f", temp, frame, code, ovf,
               model.delay_ns - model.lag_ns);
    end
    $display("model done");
    $finish;
  end

endmodule
