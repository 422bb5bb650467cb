`timescale 1ns / 1ps

// Conversion control of the temperature sensor. A 248-cycle frame on ref_clk launches the
// delay line, the line's stop edge samples the ring phases and two ring-clocked copies of the
// cycle count's low bits, the REF domain notes the count once the stop has crossed into it, and
// three cycles after the stop window the sample is decoded into code = 6n + f.
// A sequencer on the ungated reference ref_sync raises aen when en rises and lets the frames
// run WAKE_CYCLES later, the first PRIME_FRAMES of them unreported. When en falls it stops the
// frame, clears the line for CLEAR_CYCLES and then drops aen, which also stops ref_clk.
module tsense_ctrl #(
    parameter int K_EDGE = 0,
    parameter int PRIME_FRAMES = 2,
    // 1.6 us, set from the wake row's code figure: 64 cycles left the first reported Tm 0.35 LSB
    // off the fifth frame's at ss and -20 C, 200 leave 0.06 (design failures, "Off state")
    parameter int WAKE_CYCLES = 200
) (
    input  logic        ref_clk,
    input  logic        ref_sync,
    input  logic        rst_n,
    input  logic        en,
    input  logic [ 2:0] p,
    input  logic        stop,
    output logic        start,
    output logic        lrst,
    output logic        aen,
    output logic [10:0] code,
    output logic        valid,
    output logic        ovf
);

  localparam int FRAME = 248;
  localparam int LOAD = 242;
  localparam int LINE_RESET = 243;

  // The ring copies hold only the count's low bits. stop_count runs 0 to 4 cycles ahead of
  // the decoded cycle count n, over every K_EDGE, lag and synchroniser outcome, and three
  // bits tell those five apart.
  localparam int LOW_BITS = 3;

  // K_EDGE (-4 to 5) picks the ring edge that clocks register A, 2 to 7 ns after a reference
  // edge. Ring edge k sits on wire k mod 3, rising for even k.
  localparam int EDGE = ((K_EDGE % 6) + 6) % 6;
  localparam int WIRE = EDGE % 3;
  localparam bit FALLING = EDGE % 2;

  function automatic int floor_div6(int x);
    return x >= 0 ? x / 6 : -((5 - x) / 6);
  endfunction

  function automatic bit from_a(int f);
    int distance = ((f - K_EDGE) % 6 + 6) % 6;
    return distance >= 2 && distance <= 4;
  endfunction

  // per fine state: which copy to read and the cycles it runs ahead of the ring
  function automatic logic [5:0] select_table();
    logic [5:0] table_bits;
    for (int f = 0; f < 6; f++) table_bits[f] = from_a(f);
    return table_bits;
  endfunction

  function automatic logic [47:0] offset_table();
    logic [47:0] table_bits;
    for (int f = 0; f < 6; f++)
      table_bits[f*8+:8] = 8'(floor_div6(f - (from_a(f) ? K_EDGE : K_EDGE + 3)));
    return table_bits;
  endfunction

  localparam logic [5:0] SELECT_A = select_table();
  localparam logic [47:0] OFFSET = offset_table();

  // enable synchroniser, the only flops clocked while off
  logic [1:0] en_sync;
  logic enabled;

  always_ff @(posedge ref_sync or negedge rst_n)
    if (!rst_n) en_sync <= '0;
    else en_sync <= {en_sync[0], en};

  assign enabled = en_sync[1];

  // power sequencer
  // One timer counts the wake after aen rises and the line clear before it falls. The gate
  // ticks these registers only when a step is due (off with en high, waking, en low while on,
  // clearing), and the branches below rely on that. A clear always runs to its end, so an en
  // that comes back during it gets a full wake.
  localparam int CLEAR_CYCLES = 4;
  localparam int TIMER_BITS = $clog2(WAKE_CYCLES > CLEAR_CYCLES ? WAKE_CYCLES : CLEAR_CYCLES);

  logic clearing;
  logic ready;
  logic [TIMER_BITS-1:0] timer;
  logic awake;
  logic sequence_clock;

  assign awake = ready && enabled;

  clock_gate sequence_gate (
      .clock(ref_sync),
      .enable(aen ? !awake : enabled),
      .gated_clock(sequence_clock)
  );

  always_ff @(posedge sequence_clock or negedge rst_n)
    if (!rst_n) begin
      aen <= 1'b0;
      clearing <= 1'b0;
      ready <= 1'b0;
      timer <= '0;
    end else if (!aen) begin
      aen <= 1'b1;
      timer <= TIMER_BITS'(WAKE_CYCLES - 1);
    end else if (!clearing && !enabled) begin
      clearing <= 1'b1;
      ready <= 1'b0;
      timer <= TIMER_BITS'(CLEAR_CYCLES - 1);
    end else if (timer != '0) begin
      ready <= timer == 1 && !clearing;
      timer <= timer - 1'b1;
    end else begin
      aen <= 1'b0;
      clearing <= 1'b0;
    end

  // run request into the ref_clk domain
  // ref_clk leaves the analog top's clock gate a few hundred ps after ref_sync, so awake is
  // taken on the falling edge, half a period clear of both rising edges. awake is one gate
  // after two registers, which keeps the timer's compare off that half-period path. run is low
  // for the whole clear, so the logic is in reset before ref_clk stops and when it starts again.
  logic run_next;
  logic run;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) run_next <= 1'b0;
    else run_next <= awake;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) run <= 1'b0;
    else run <= run_next;

  // run_next is run after the coming edge. When en falls, run drops on an edge and clears
  // start and valid just after that edge has set them. Gating with run_next keeps both from
  // pulsing, and keeps code from loading without a valid.

  // frame counter and line control
  logic [LOW_BITS-1:0] count_low;
  logic [7-LOW_BITS:0] count_high;
  logic [7:0] count;
  logic [7:0] count_next;
  logic count_high_clock;

  assign count = {count_high, count_low};
  assign count_next = count == 8'(FRAME - 1) ? '0 : count + 8'd1;

  // The high bits change only when the low bits wrap, so they are clocked only then.
  clock_gate count_high_gate (
      .clock(ref_clk),
      .enable(&count_low),
      .gated_clock(count_high_clock)
  );

  // Out of reset the frame resumes at the line reset, so any edge left in the line is
  // cleared before the first launch.
  always_ff @(posedge ref_clk or negedge run)
    if (!run) count_low <= LOW_BITS'(LINE_RESET);
    else count_low <= count_next[LOW_BITS-1:0];

  always_ff @(posedge count_high_clock or negedge run)
    if (!run) count_high <= (8 - LOW_BITS)'(LINE_RESET >> LOW_BITS);
    else count_high <= count_next[7:LOW_BITS];

  always_ff @(posedge ref_clk or negedge run)
    if (!run) start <= 1'b0;
    else start <= run_next && count_next < 8'(LINE_RESET);

  assign lrst = ~start;

  // stop flag and its synchroniser
  logic seen;
  logic [1:0] seen_sync;

  always_ff @(posedge stop or posedge lrst)
    if (lrst) seen <= 1'b0;
    else seen <= 1'b1;

  always_ff @(posedge ref_clk or negedge run)
    if (!run) seen_sync <= '0;
    else seen_sync <= {seen_sync[0], seen};

  // count on the seen flag's arrival
  // The gate opens for the one edge at which seen_sync[1] rises, so stop_count is the count
  // one or two cycles after the STOP edge.
  logic stop_count_clock;
  logic [7:0] stop_count;

  clock_gate stop_count_gate (
      .clock(ref_clk),
      .enable(seen_sync[0] & ~seen_sync[1]),
      .gated_clock(stop_count_clock)
  );

  always_ff @(posedge stop_count_clock) stop_count <= count;

  // count copies on the ring
  // The copies matter only until STOP, so their clock stops once the seen flag has reached the
  // REF domain and runs again when the line reset clears it. The gate's enable comes from REF
  // like the count, and the ring edge comes 2 to 7 ns after REF.
  logic ring_clock;
  logic clock_a;
  logic clock_b;
  logic [LOW_BITS-1:0] coarse_a;
  logic [LOW_BITS-1:0] coarse_b;

  if (FALLING) begin : falling_edge
    clock_inverter ring_inverter (
        .clock  (p[WIRE]),
        .clock_n(ring_clock)
    );
  end else begin : rising_edge
    assign ring_clock = p[WIRE];
  end

  clock_gate copy_gate (
      .clock(ring_clock),
      .enable(~seen_sync[1]),
      .gated_clock(clock_a)
  );

  clock_inverter copy_inverter (
      .clock  (clock_a),
      .clock_n(clock_b)
  );

  always_ff @(posedge clock_a) coarse_a <= count_low;

  always_ff @(posedge clock_b) coarse_b <= coarse_a;

  // sampler, first stop edge only
  logic [2:0] phase;
  logic [LOW_BITS-1:0] sample_a;
  logic [LOW_BITS-1:0] sample_b;

  always_ff @(posedge stop)
    if (!seen) begin
      phase <= p;
      sample_a <= coarse_a;
      sample_b <= coarse_b;
    end

  // decode
  logic [2:0] fine;
  logic [LOW_BITS-1:0] held;
  logic [LOW_BITS-1:0] cycles_low;
  logic [LOW_BITS-1:0] behind;
  logic [7:0] cycles;
  logic [10:0] code_next;

  // (000) and (111) can't occur in a three-stage ring and decode as state 0
  always_comb
    case (phase)
      3'b011:  fine = 3'd0;
      3'b001:  fine = 3'd1;
      3'b101:  fine = 3'd2;
      3'b100:  fine = 3'd3;
      3'b110:  fine = 3'd4;
      3'b010:  fine = 3'd5;
      default: fine = 3'd0;
    endcase

  // n's low bits from the copy, then n as the count below stop_count with those bits. The frame
  // of 248 cycles is a multiple of eight, so a copy taken before the launch (246 or 247) gives
  // the right low bits too.
  assign held = SELECT_A[fine] ? sample_a : sample_b;
  assign cycles_low = held - OFFSET[fine*8+:LOW_BITS];
  assign behind = stop_count[LOW_BITS-1:0] - cycles_low;
  assign cycles = stop_count - 8'(behind);
  assign code_next = {1'b0, cycles, 2'b0} + {2'b0, cycles, 1'b0} + {8'b0, fine};

  // priming frames
  // Every conversion leaves vbn with a kick that the next launch still sees, so the frames
  // after a settled line read short and are dropped.
  localparam int PRIME_BITS = PRIME_FRAMES > 0 ? $clog2(PRIME_FRAMES + 1) : 1;

  logic load;
  logic report;
  logic [PRIME_BITS-1:0] primed;
  logic prime_clock;

  assign load = count == 8'(LOAD) && run_next;
  assign report = primed == PRIME_BITS'(PRIME_FRAMES);

  clock_gate prime_gate (
      .clock(ref_clk),
      .enable(load & ~report),
      .gated_clock(prime_clock)
  );

  always_ff @(posedge prime_clock or negedge run)
    if (!run) primed <= '0;
    else primed <= primed + 1'b1;

  // outputs, loaded in reported frames only
  // They are cleared by rst_n alone, so a result stays readable after en falls.
  logic output_clock;

  clock_gate output_gate (
      .clock(ref_clk),
      .enable(load & report),
      .gated_clock(output_clock)
  );

  always_ff @(posedge output_clock or negedge rst_n)
    if (!rst_n) begin
      code <= '0;
      ovf  <= 1'b0;
    end else begin
      code <= seen_sync[1] ? code_next : '0;
      ovf  <= ~seen_sync[1];
    end

  always_ff @(posedge ref_clk or negedge run)
    if (!run) valid <= 1'b0;
    else valid <= load & report;

endmodule
