`timescale 1ns/1ps
// Two copies of the sequencer for the ramp testbench, one for each supply case.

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
