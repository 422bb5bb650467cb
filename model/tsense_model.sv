`timescale 1ns / 1fs

// Real-number model of the sensor around the real conversion logic. The line turns the
// die temperature into a delay D(T) from the launching REF edge to STOP, and the ring,
// locked to REF, puts its six edges at each REF edge plus L(T) and the state widths.
// tsense_ctrl samples those edges, so the code comes out of the logic itself. A launch from
// a line that has idled for a whole frame takes the first-conversion delay instead, because
// every later conversion starts while vbn still carries the previous frame's kick.
// While aen is low the reference gate is shut, the ring is parked and the line sends nothing.
module tsense_model (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        en,
    output logic [10:0] code,
    output logic        valid,
    output logic        ovf,
    output logic        start,
    output logic        lrst,
    output logic        aen
);

  localparam real PERIOD = 8.0;
  localparam real WIDTH_TOLERANCE = 0.001;
  localparam real SETTLED_IDLE = 1984.0;
  localparam int PARAMS = 18;

  // slow ring nodes pulled to vss, so every phase inverter output is high
  localparam logic [2:0] PARKED = 3'b111;

  // set by a bench through the hierarchy
  real temp_c = 27.0;
  real lag_shift_ns = 0.0;
  real delay_shift_ns = 0.0;
  bit stop_enabled = 1'b1;

  // current frame, for checks
  real launch_ns = -1.0;
  real stop_ns = -1.0;
  real lag_ns = 0.0;
  real delay_ns = 0.0;

  // parameters from the fit
  real delay_c[4];
  real first_delay_c[4];
  real lag_c[4];
  real width[6];
  real edge_offset[6];
  bit loaded = 1'b0;

  logic [2:0] ring = 3'b010;
  logic [2:0] p;
  logic stop = 1'b0;

  function automatic real cubic(real c0, real c1, real c2, real c3, real t);
    return c0 + t * (c1 + t * (c2 + t * c3));
  endfunction

  function automatic real delay_at(real t);
    return cubic(delay_c[0], delay_c[1], delay_c[2], delay_c[3], t);
  endfunction

  function automatic real first_delay_at(real t);
    return cubic(first_delay_c[0], first_delay_c[1], first_delay_c[2], first_delay_c[3], t);
  endfunction

  function automatic real lag_at(real t);
    return cubic(lag_c[0], lag_c[1], lag_c[2], lag_c[3], t);
  endfunction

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

  // parameter file
  function automatic string expected_name(int index);
    case (index)
      0: return "delay_c0";
      1: return "delay_c1";
      2: return "delay_c2";
      3: return "delay_c3";
      4: return "first_delay_c0";
      5: return "first_delay_c1";
      6: return "first_delay_c2";
      7: return "first_delay_c3";
      8: return "lag_c0";
      9: return "lag_c1";
      10: return "lag_c2";
      11: return "lag_c3";
      12: return "width_0";
      13: return "width_1";
      14: return "width_2";
      15: return "width_3";
      16: return "width_4";
      default: return "width_5";
    endcase
  endfunction

  initial begin : load_parameters
    string file_name;
    string line;
    string name;
    string extra;
    real value;
    real total;
    int fd;
    int index;
    int line_number;
    int fields;
    int first;

    if (!$value$plusargs("params=%s", file_name))
      $fatal(1, "tsense_model: no parameter file, give +params=FILE");
    fd = $fopen(file_name, "r");
    if (fd == 0) $fatal(1, "tsense_model: can't open parameter file %s", file_name);

    index = 0;
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;

      // skip comments and blank lines
      first = 0;
      while (first < line.len() && (line[first] == " " || line[first] == "\t")) first++;
      if (first == line.len() || line[first] == "\n" || line[first] == "\r" || line[first] == "#")
        continue;

      name = "";
      extra = "";
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (index >= PARAMS)
        $fatal(1, "tsense_model: %s line %0d: unexpected line after width_5", file_name,
               line_number);
      if (fields != 2 || name != expected_name(index))
        $fatal(1, "tsense_model: %s line %0d: expected '%s <real>' alone, read '%s'",
               file_name, line_number, expected_name(index), name);
      if (index < 4) delay_c[index] = value;
      else if (index < 8) first_delay_c[index-4] = value;
      else if (index < 12) lag_c[index-8] = value;
      else width[index-12] = value;
      index++;
    end
    $fclose(fd);
    if (index < PARAMS)
      $fatal(1, "tsense_model: %s ends before %s", file_name, expected_name(index));

    total = 0.0;
    for (int f = 0; f < 6; f++) begin
      if (width[f] <= 0.0) $fatal(1, "tsense_model: %s: width_%0d is not positive", file_name, f);
      edge_offset[f] = total;
      total += width[f];
    end
    if (total - PERIOD > WIDTH_TOLERANCE || PERIOD - total > WIDTH_TOLERANCE)
      $fatal(1, "tsense_model: %s: widths sum to %0.6f ns, not 8 ns", file_name, total);

    loaded = 1'b1;
  end

  // reference: ungated for the synchroniser, and through the dlclkp gate for the logic
  // The gate is modelled without delay, so the lag counts from either clock.
  logic ref_sync;
  logic ref_gated;

  assign ref_sync = ref_clk;

  clock_gate reference_gate (
      .clock(ref_clk),
      .enable(aen),
      .gated_clock(ref_gated)
  );

  // ring, locked to the gated REF
  real ring_lag;

  always @(posedge ref_gated)
    if (loaded) begin
      ring_lag = lag_at(temp_c) + lag_shift_ns;
      if (ring_lag < 0.0 || ring_lag >= PERIOD)
        $fatal(1, "tsense_model: lag %0.4f ns at %0.2f C is outside one REF period", ring_lag,
               temp_c);
      for (int f = 0; f < 6; f++) ring <= #(ring_lag + edge_offset[f]) ring_state(f);
    end

  assign p = aen === 1'b1 ? ring : PARKED;

  // Delay line. An edge still in the line when lrst rises is cleared, and any other edge
  // arrives as STOP, even one launched in an earlier frame.
  int launches = 0;
  int line_resets = 0;
  logic [63:0] arrival = '0;
  real idle_since = -SETTLED_IDLE;
  bit first_conversion = 1'b0;

  // start leaves X at time zero, which is no end of a launch
  always @(negedge start) if (launches > 0) idle_since = $realtime;

  always @(posedge start) begin
    launches++;
    launch_ns = $realtime;
    stop_ns = -1.0;
    lag_ns = lag_at(temp_c) + lag_shift_ns;
    first_conversion = $realtime - idle_since >= SETTLED_IDLE;
    delay_ns = (first_conversion ? first_delay_at(temp_c) : delay_at(temp_c)) + delay_shift_ns;
    if (delay_ns <= 0.0)
      $fatal(1, "tsense_model: delay %0.4f ns at %0.2f C is not positive", delay_ns, temp_c);
    if (stop_enabled) arrival <= #(delay_ns) {32'(launches), 32'(line_resets)};
  end

  always @(posedge lrst) begin
    line_resets++;
    stop = 1'b0;
  end

  always @(arrival)
    if (arrival[31:0] == 32'(line_resets) && lrst === 1'b0 && stop === 1'b0 &&
        aen === 1'b1) begin
      stop_ns = $realtime;
      stop = 1'b1;
    end

  // conversion logic
  tsense_ctrl ctrl (
      .ref_clk(ref_gated),
      .ref_sync(ref_sync),
      .rst_n(rst_n),
      .en(en),
      .p(p),
      .stop(stop),
      .start(start),
      .lrst(lrst),
      .aen(aen),
      .code(code),
      .valid(valid),
      .ovf(ovf)
  );

endmodule
