`timescale 1ns/1ps

module reset_tb;

  localparam real PERIOD = 100.0;    // ns, 10 MHz
  localparam real SETTLE = 10.0;     // ns from the first reset to the first check
  localparam int  SEED   = 1225;
  localparam int  SHOWN  = 10;

  // THREE SEQUENCERS
  // They share rst_n, en, bias_ok, code and oe. At power-up the first one's clock runs, the second's
  // is stopped low and the third's stopped high, so reset meets each flop both with and
  // without clock edges. The same source serves the RTL and the synthesised netlist.
  localparam int LANES = 3;

  logic [LANES-1:0] clk = 3'b100;
  logic [LANES-1:0] clock_on = 3'b001;
  logic rst_n = 1'b1;
  logic en = 1'b1;
  logic bias_ok = 1'b1;
  logic [11:0] code = 12'o3333;     // code4 to code1
  logic [3:0] oe = 4'b1111;
  wire  [LANES-1:0] pd, byp, ready;
  wire  [16*LANES-1:0] off;         // each lane's group lines, off4_4 down to off1_u

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    wire [15:0] lines;

    oribias_seq dut (
      .clk(clk[lane]), .rst_n(rst_n), .en(en), .bias_ok(bias_ok),
      .code1(code[2:0]), .code2(code[5:3]), .code3(code[8:6]), .code4(code[11:9]),
      .oe1(oe[0]), .oe2(oe[1]), .oe3(oe[2]), .oe4(oe[3]),
      .pd(pd[lane]), .byp(byp[lane]), .ready(ready[lane]),
      .off1_u(lines[0]), .off1_1(lines[1]), .off1_2(lines[2]), .off1_4(lines[3]),
      .off2_u(lines[4]), .off2_1(lines[5]), .off2_2(lines[6]), .off2_4(lines[7]),
      .off3_u(lines[8]), .off3_1(lines[9]), .off3_2(lines[10]), .off3_4(lines[11]),
      .off4_u(lines[12]), .off4_1(lines[13]), .off4_2(lines[14]), .off4_4(lines[15]));

    assign off[16 * lane +: 16] = lines;

    always begin
      wait (clock_on[lane]);
      #(PERIOD / 2) clk[lane] = !clk[lane];
    end
  end

  // UNKNOWN MONITOR
  // Every change of an output and every 5 ns are sampled once reset has first been
  // asserted and SETTLE has passed, which covers the netlist's unit gate delays.
  int unknown = 0;
  bit armed = 0;

  function automatic void sample(input string when);
    if (!armed || (^{pd, byp, ready, off}) !== 1'bx) return;
    unknown++;
    if (unknown <= SHOWN)
      $display("%0.1f ns: unknown output at %s, pd %b byp %b ready %b, group lines %h",
               $realtime, when, pd, byp, ready, off);
  endfunction

  always @(pd, byp, ready, off) sample("an output change");

  initial forever #5 sample("the 5 ns sample");

  // STIMULUS
  int seed = SEED;

  function automatic real random_ns(input int low, input int high);
    return $dist_uniform(seed, low * 1000, high * 1000) / 1000.0;
  endfunction

  task automatic toggle_inputs(input int changes);
    repeat (changes) begin
      #(random_ns(3, 700));
      case ($dist_uniform(seed, 0, 3))
        0:       en = !en;
        1:       bias_ok = !bias_ok;
        2:       code[$dist_uniform(seed, 0, 11)] ^= 1'b1;
        default: oe[$dist_uniform(seed, 0, 3)] ^= 1'b1;
      endcase
    end
  endtask

  initial begin
    // Power-up with the flops unknown, reset asserted between clock edges
    #(random_ns(120, 180));
    rst_n = 1'b0;
    #(SETTLE) armed = 1;
    #(random_ns(200, 400));

    // Stopped clocks start while reset is held
    clock_on = 3'b111;
    #(random_ns(300, 500));
    rst_n = 1'b1;
    #(random_ns(6000, 8000));

    // Reset asserted at random times with the clocks running and the inputs moving, for
    // pulses from a few ns to several cycles, some with every clock stopped
    repeat (60) begin
      fork
        toggle_inputs($dist_uniform(seed, 0, 6));
        #(random_ns(50, 4000));
      join
      if ($dist_uniform(seed, 0, 3) == 0) clock_on = 3'b000;
      rst_n = 1'b0;
      fork
        toggle_inputs($dist_uniform(seed, 0, 2));
        #(random_ns(3, 600));
      join
      rst_n = 1'b1;
      clock_on = 3'b111;
      #(random_ns(100, 5000));
    end

    // A full wake with both inputs high, ending in READY
    en = 1'b1;
    bias_ok = 1'b1;
    #(random_ns(5000, 6000));
    if (ready !== 3'b111) $display("ready did not rise in every lane at the end of the run");

    $display("unknown = %0d", unknown);
    $finish;
  end

endmodule
