`timescale 1ns/1ps
// Two copies of the sequencer for the ramp testbench, each clocked until its ready rises.

module ramp_lane (
  input  logic rst_n,
  input  logic en,
  input  logic bias_ok,
  output logic pd,
  output logic byp,
  output logic ready
);

  // 10 MHz CLOCK, STOPPED AFTER READY
  // The stop flag changes on the falling edge, so the last high phase is never cut short.
  logic clk = 1'b0;
  logic stop = 1'b0;

  initial
    while (!stop) begin
      #50 clk = 1'b1;
      #50 clk = 1'b0;
    end

  always @(negedge clk)
    if (ready === 1'b1) stop <= 1'b1;

  oribias_seq seq (.clk, .rst_n, .en, .bias_ok, .pd, .byp, .ready);

endmodule

module ramp_seq (
  input  logic rst_n_up,
  input  logic en_up,
  input  logic bias_ok_up,
  input  logic rst_n_late,
  input  logic en_late,
  input  logic bias_ok_late,
  output logic pd_up,
  output logic byp_up,
  output logic ready_up,
  output logic pd_late,
  output logic byp_late,
  output logic ready_late
);

  ramp_lane up (.rst_n(rst_n_up), .en(en_up), .bias_ok(bias_ok_up),
                .pd(pd_up), .byp(byp_up), .ready(ready_up));

  ramp_lane late (.rst_n(rst_n_late), .en(en_late), .bias_ok(bias_ok_late),
                  .pd(pd_late), .byp(byp_late), .ready(ready_late));

endmodule
