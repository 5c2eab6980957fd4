`timescale 1ns/1ps
// Four copies of the sequencer for the ramp testbench, two for the ramps and two for the supply dips.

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

  oribias_seq seq (.clk, .rst_n, .en, .bias_ok, .pd, .byp, .ready);

endmodule

module ramp_seq (
  input  logic rst_n_up,
  input  logic en_up,
  input  logic bias_ok_up,
  input  logic rst_n_late,
  input  logic en_late,
  input  logic bias_ok_late,
  input  logic rst_n_dip15,
  input  logic en_dip15,
  input  logic bias_ok_dip15,
  input  logic rst_n_dip12,
  input  logic en_dip12,
  input  logic bias_ok_dip12,
  output logic pd_up,
  output logic byp_up,
  output logic ready_up,
  output logic pd_late,
  output logic byp_late,
  output logic ready_late,
  output logic pd_dip15,
  output logic byp_dip15,
  output logic ready_dip15,
  output logic pd_dip12,
  output logic byp_dip12,
  output logic ready_dip12
);

  ramp_lane up (.rst_n(rst_n_up), .en(en_up), .bias_ok(bias_ok_up),
                .pd(pd_up), .byp(byp_up), .ready(ready_up));

  ramp_lane late (.rst_n(rst_n_late), .en(en_late), .bias_ok(bias_ok_late),
                  .pd(pd_late), .byp(byp_late), .ready(ready_late));

  ramp_lane #(.STOP_AT_READY(1'b0)) dip15 (
    .rst_n(rst_n_dip15), .en(en_dip15), .bias_ok(bias_ok_dip15),
    .pd(pd_dip15), .byp(byp_dip15), .ready(ready_dip15));

  ramp_lane #(.STOP_AT_READY(1'b0)) dip12 (
    .rst_n(rst_n_dip12), .en(en_dip12), .bias_ok(bias_ok_dip12),
    .pd(pd_dip12), .byp(byp_dip12), .ready(ready_dip12));

endmodule
