`timescale 1ns/1ps
// One sequencer with its own 10 MHz clock, for the supply-ramp and supply-dip testbenches.

module ramp_lane #(
  parameter bit STOP_AT_READY = 1'b1
) (
  input  logic rst_n,
  input  logic en,
  input  logic bias_ok,
  output logic pd,
  output logic byp,
  output logic ready
);

  // 10 MHz CLOCK
  // The stop flag changes on the falling edge, so the last high phase is never cut short.
  // A lane that keeps its clock after ready starts it only once en is high, so that a lane
  // held with en low gives the analog simulation no events to follow.
  logic clk = 1'b0;
  logic stop = 1'b0;

  initial begin
    if (!STOP_AT_READY) wait (en === 1'b1);
    while (!stop) begin
      #50 clk = 1'b1;
      #50 clk = 1'b0;
    end
  end

  always @(negedge clk)
    if (STOP_AT_READY && ready === 1'b1) stop <= 1'b1;

  // The cases drive their group lines from bench sources, so the lane's setting inputs are
  // tied and its own lines left open.
  oribias_seq seq (.clk, .rst_n, .en, .bias_ok,
                   .code1(3'd3), .code2(3'd3), .code3(3'd3), .code4(3'd3),
                   .oe1(1'b1), .oe2(1'b1), .oe3(1'b1), .oe4(1'b1),
                   .pd, .byp, .ready,
                   .off1_u(), .off1_1(), .off1_2(), .off1_4(), .off2_u(), .off2_1(), .off2_2(), .off2_4(),
                   .off3_u(), .off3_1(), .off3_2(), .off3_4(), .off4_u(), .off4_1(), .off4_2(), .off4_4());

endmodule
