// Expected power sequence of tsense_ctrl, shared by the logic benches (tsense_ctrl_tb, logic_tb).
// Included inside a bench module, which declares CLEAR_CYCLES, wake_cycles, ref_clk, rst_n and en.
// Stepped on every REF edge from en as sampled there; run follows awake one edge later, because the
// logic takes awake on ref_clk's falling edge.
bit [1:0] en_seen = '0;
bit aen_expected = 1'b0;
bit clearing_expected = 1'b0;
int timer_expected = 0;
bit awake_expected = 1'b0;
bit run_expected = 1'b0;
int since_run = 0;

// one REF edge of the expected sequence
task automatic power_sequence_step();
  bit run_before;
  if (rst_n) begin
    if (!aen_expected) begin
      if (en_seen[1]) begin
        aen_expected = 1'b1;
        timer_expected = wake_cycles - 1;
      end
    end else if (!clearing_expected && !en_seen[1]) begin
      clearing_expected = 1'b1;
      timer_expected = CLEAR_CYCLES - 1;
    end else if (timer_expected > 0) begin
      timer_expected--;
    end else if (clearing_expected) begin
      aen_expected = 1'b0;
      clearing_expected = 1'b0;
    end
    en_seen = {en_seen[0], en === 1'b1};
  end
  run_before = run_expected;
  run_expected = awake_expected;
  awake_expected = aen_expected && en_seen[1] && !clearing_expected && timer_expected == 0;
  since_run = run_expected && !run_before ? 0 : since_run + 1;
endtask

// rst_n clears the logic at once
task automatic power_sequence_reset();
  en_seen = '0;
  aen_expected = 1'b0;
  clearing_expected = 1'b0;
  timer_expected = 0;
  awake_expected = 1'b0;
  run_expected = 1'b0;
endtask
