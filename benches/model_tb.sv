`timescale 1ns/1ps
// Testbench of the macro's real-number model for the model bench: one wake at one point.
module model_tb;

  // 10 MHz clock with its first rising edge at 50 ns, as the ramp testbench's sequencer
  logic clk = 1'b0;
  always #50 clk = ~clk;

  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic ready;
  real  temp_c, vdda, rst_ns, en_ns, end_ns;
  real  iout1, iout2, iout3, iout4;

  // Output settings, code 3 with oe high unless +codeK and +oeK say otherwise
  logic [2:0] code [4] = '{3'd3, 3'd3, 3'd3, 3'd3};
  logic [3:0] oe = 4'b1111;

  oribias_model dut (.clk, .rst_n, .en, .code1(code[0]), .code2(code[1]), .code3(code[2]),
                     .code4(code[3]), .oe1(oe[0]), .oe2(oe[1]), .oe3(oe[2]), .oe4(oe[3]),
                     .temp_c, .vdda, .ready, .iout1, .iout2, .iout3, .iout4);

  initial
    for (int k = 0; k < 4; k++) begin
      int value;
      if ($value$plusargs($sformatf("code%0d=%%d", k + 1), value)) begin
        if (value < 0 || value > 7) $fatal(1, "model_tb: code%0d=%0d is not 0 to 7", k + 1, value);
        code[k] = value;
      end
      if ($value$plusargs($sformatf("oe%0d=%%d", k + 1), value)) begin
        if (value < 0 || value > 1) $fatal(1, "model_tb: oe%0d=%0d is not 0 or 1", k + 1, value);
        oe[k] = value;
      end
    end

  initial begin
    if (!($value$plusargs("temp_c=%f", temp_c) && $value$plusargs("vdda=%f", vdda) &&
          $value$plusargs("rst_ns=%f", rst_ns) && $value$plusargs("en_ns=%f", en_ns) &&
          $value$plusargs("end_ns=%f", end_ns)))
      $fatal(1, "model_tb: needs +temp_c +vdda +rst_ns +en_ns +end_ns");
    fork
      #(rst_ns) rst_n = 1'b1;
      #(en_ns) en = 1'b1;
    join
  end

  initial begin
    @(posedge ready);
    $display("ready_ns = %.3f", $realtime);
    $display("ready_a = %.9e %.9e %.9e %.9e", iout1, iout2, iout3, iout4);
  end

  // Optional trace for the datasheet's wake waveform
  real trace_ns;

  initial
    if ($value$plusargs("trace_ns=%f", trace_ns))
      forever begin
        $display("trace %.3f %0d %.9e %.9e %.9e %.9e", $realtime, ready === 1'b1, iout1, iout2, iout3, iout4);
        #(trace_ns);
      end

  initial begin
    #(end_ns);
    if (ready !== 1'b1) $fatal(1, "model_tb: ready is %b at the end", ready);
    $display("end_a = %.9e %.9e %.9e %.9e", iout1, iout2, iout3, iout4);
    $finish;
  end

endmodule
