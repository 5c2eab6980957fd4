`timescale 1ns/1ps
// One sequencer for the wake testbench at one output setting.

module codewake_seq (
  input  logic rst_n,
  input  logic en,
  input  logic bias_ok,
  output logic pd,
  output logic byp,
  output logic ready
);

  ramp_lane lane (.rst_n, .en, .bias_ok, .pd, .byp, .ready);

endmodule
