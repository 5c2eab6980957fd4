`timescale 1ns/1ps
// Two copies of the sequencer for the supply-dip record, clocked to the end of the run.

module dip_seq (
  input  logic rst_n_dip15,
  input  logic en_dip15,
  input  logic bias_ok_dip15,
  input  logic rst_n_dip12,
  input  logic en_dip12,
  input  logic bias_ok_dip12,
  output logic pd_dip15,
  output logic byp_dip15,
  output logic ready_dip15,
  output logic pd_dip12,
  output logic byp_dip12,
  output logic ready_dip12
);

  ramp_lane #(.STOP_AT_READY(1'b0)) dip15 (
    .rst_n(rst_n_dip15), .en(en_dip15), .bias_ok(bias_ok_dip15),
    .pd(pd_dip15), .byp(byp_dip15), .ready(ready_dip15));

  ramp_lane #(.STOP_AT_READY(1'b0)) dip12 (
    .rst_n(rst_n_dip12), .en(en_dip12), .bias_ok(bias_ok_dip12),
    .pd(pd_dip12), .byp(byp_dip12), .ready(ready_dip12));

endmodule
