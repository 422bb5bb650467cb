`timescale 1ns / 1ps

// Synthesised netlist (renamed tsense_ctrl_gates) behind the RTL's interface
module tsense_ctrl #(
    parameter int K_EDGE = 2,
    // the values the netlist was built with, for the bench to read
    parameter int PRIME_FRAMES = `NETLIST_PRIME_FRAMES,
    parameter int WAKE_CYCLES = `NETLIST_WAKE_CYCLES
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

  tsense_ctrl_gates gates (
      .ref_clk(ref_clk),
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
