`timescale 1ns/1ps
// Real-number model of the oribias macro: the sequencer's own RTL driving the core model.
module oribias_model (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic [2:0] code1,      // output k carries (code + 1) x 5 uA while oe is high
  input  logic [2:0] code2,
  input  logic [2:0] code3,
  input  logic [2:0] code4,
  input  logic oe1,
  input  logic oe2,
  input  logic oe3,
  input  logic oe4,
  input  real  temp_c,     // junction temperature, C
  input  real  vdda,       // analog supply, V
  output logic ready,
  output real  iout1,      // sink currents, A
  output real  iout2,
  output real  iout3,
  output real  iout4
);

  logic pd, byp, bias_ok;
  logic off1_u, off1_1, off1_2, off1_4, off2_u, off2_1, off2_2, off2_4;
  logic off3_u, off3_1, off3_2, off3_4, off4_u, off4_1, off4_2, off4_4;

  oribias_seq seq (.clk, .rst_n, .en, .bias_ok, .code1, .code2, .code3, .code4,
                   .oe1, .oe2, .oe3, .oe4, .pd, .byp, .ready,
                   .off1_u, .off1_1, .off1_2, .off1_4, .off2_u, .off2_1, .off2_2, .off2_4,
                   .off3_u, .off3_1, .off3_2, .off3_4, .off4_u, .off4_1, .off4_2, .off4_4);

  oribias_core_model core (.pd, .byp,
                           .off1_u, .off1_1, .off1_2, .off1_4, .off2_u, .off2_1, .off2_2, .off2_4,
                           .off3_u, .off3_1, .off3_2, .off3_4, .off4_u, .off4_1, .off4_2, .off4_4,
                           .temp_c, .vdda, .bias_ok, .iout1, .iout2, .iout3, .iout4);

endmodule
