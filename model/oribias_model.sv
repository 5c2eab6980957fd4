`timescale 1ns/1ps
// Real-number model of the oribias macro: the sequencer's own RTL driving the core model.
module oribias_model (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  real  temp_c,     // junction temperature, C
  input  real  vdda,       // analog supply, V
  output logic ready,
  output real  iout1,      // sink currents, A
  output real  iout2,
  output real  iout3,
  output real  iout4
);

  logic pd, byp, bias_ok;

  oribias_seq seq (.clk, .rst_n, .en, .bias_ok, .pd, .byp, .ready);

  oribias_core_model core (.pd, .byp, .temp_c, .vdda, .bias_ok,
                           .iout1, .iout2, .iout3, .iout4);

endmodule
