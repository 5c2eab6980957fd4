`timescale 1ns/1ps

module seq_tb;

  localparam int  N_BYP        = 25;
  localparam int  N_RDY        = 5;
  localparam int  SYNC_STAGES  = 2;     // flops on en and on bias_ok
  localparam int  RESET_STAGES = 2;     // flops on the release of rst_n
  localparam real PERIOD       = 100.0; // ns, 10 MHz
  localparam int  SEED         = 20261225;
  localparam int  SHOWN        = 25;    // failure messages printed before going quiet

  // CLOCK
  // Rising edges at 37 ns past each 100 ns, so that they never meet the core model's
  // 10 ns update grid and the model's bias_ok is never sampled in a race.
  localparam real FIRST_EDGE = 37.0;

  logic clk = 1'b0;

  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // SEQUENCER AND CORE MODEL
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic ok_enable = 1'b1;   // bench gate on the model's bias_ok
  logic ok_hold = 1'b0;     // holds bias_ok high, as a run flag that lags power-down
  logic pd, byp, ready, model_ok, bias_ok;
  real  temp_c = 27.0;
  real  vdda = 1.8;
  real  iout1, iout2, iout3, iout4;

  logic [2:0] code [4];
  logic [3:0] oe;
  logic [3:0] off [4];      // group lines of each output, {4, 2, 1, u}

  assign bias_ok = (model_ok & ok_enable) | ok_hold;

  oribias_seq dut (
    .clk, .rst_n, .en, .bias_ok,
    .code1(code[0]), .code2(code[1]), .code3(code[2]), .code4(code[3]),
    .oe1(oe[0]), .oe2(oe[1]), .oe3(oe[2]), .oe4(oe[3]),
    .pd, .byp, .ready,
    .off1_u(off[0][0]), .off1_1(off[0][1]), .off1_2(off[0][2]), .off1_4(off[0][3]),
    .off2_u(off[1][0]), .off2_1(off[1][1]), .off2_2(off[1][2]), .off2_4(off[1][3]),
    .off3_u(off[2][0]), .off3_1(off[2][1]), .off3_2(off[2][2]), .off3_4(off[2][3]),
    .off4_u(off[3][0]), .off4_1(off[3][1]), .off4_2(off[3][2]), .off4_4(off[3][3]));

  oribias_core_model core (
    .pd, .byp,
    .off1_u(off[0][0]), .off1_1(off[0][1]), .off1_2(off[0][2]), .off1_4(off[0][3]),
    .off2_u(off[1][0]), .off2_1(off[1][1]), .off2_2(off[1][2]), .off2_4(off[1][3]),
    .off3_u(off[2][0]), .off3_1(off[2][1]), .off3_2(off[2][2]), .off3_4(off[2][3]),
    .off4_u(off[3][0]), .off4_1(off[3][1]), .off4_2(off[3][2]), .off4_4(off[3][3]),
    .temp_c, .vdda, .bias_ok(model_ok), .iout1, .iout2, .iout3, .iout4);

  // BOOKKEEPING
  int    failures = 0;
  int    case_failures;
  string case_name = "start";
  int    seed = SEED;
  int    edges = 0;          // rising clock edges so far
  int    en_rise_edge, en_fall_edge, ok_rise_edge, ok_fall_edge;

  always @(posedge clk) edges++;

  // The first edge that can sample an input change, since no input moves on an edge
  always @(posedge en)      en_rise_edge = edges + 1;
  always @(negedge en)      en_fall_edge = edges + 1;
  always @(posedge bias_ok) ok_rise_edge = edges + 1;
  always @(negedge bias_ok) ok_fall_edge = edges + 1;

  function automatic void fail(input string message);
    failures++;
    case_failures++;
    if (failures <= SHOWN)
      $display("%0.1f ns, case %s: %s", $realtime, case_name, message);
    if (failures == SHOWN)
      $display("further failures are counted without a message");
  endfunction

  // REFERENCE MODEL
  // Built from the state table: the outputs by state, OFF from any state in the cycle
  // after en is seen low, the N_BYP count of WAKE cycles that see bias_ok high, cleared
  // by any WAKE cycle that sees it low, then N_RDY cycles of SETTLE. The bias_ok
  // synchroniser is held clear in OFF (design review R12).
  typedef enum {OFF, WAKE, SETTLE, READY} state_t;

  state_t expected = OFF;
  int     released_edges;          // edges since rst_n rose, up to RESET_STAGES
  bit     en_stage [SYNC_STAGES];
  bit     ok_stage [SYNC_STAGES];
  int     bypass_cycles, settle_cycles;

  function automatic logic [2:0] table_outputs(input state_t state);   // {pd, byp, ready}
    case (state)
      OFF:     return 3'b110;
      WAKE:    return 3'b010;
      SETTLE:  return 3'b000;
      default: return 3'b001;
    endcase
  endfunction

  function automatic void clear_reference();
    expected = OFF;
    released_edges = 0;
    bypass_cycles = 0;
    settle_cycles = 0;
    for (int i = 0; i < SYNC_STAGES; i++) begin
      en_stage[i] = 1'b0;
      ok_stage[i] = 1'b0;
    end
  endfunction

  function automatic void step_reference(input bit en_now, input bit ok_now);
    bit     en_seen = en_stage[SYNC_STAGES-1];
    bit     ok_seen = ok_stage[SYNC_STAGES-1];
    state_t state = expected;

    for (int i = SYNC_STAGES - 1; i > 0; i--) begin
      en_stage[i] = en_stage[i-1];
      ok_stage[i] = ok_stage[i-1];
    end
    en_stage[0] = en_now;
    ok_stage[0] = ok_now;
    if (state == OFF)
      for (int i = 0; i < SYNC_STAGES; i++) ok_stage[i] = 1'b0;

    if (!en_seen) begin
      expected = OFF;
      return;
    end

    case (state)
      OFF: begin
        expected = WAKE;
        bypass_cycles = 0;
      end
      WAKE:
        if (!ok_seen) bypass_cycles = 0;
        else begin
          bypass_cycles++;
          if (bypass_cycles == N_BYP) begin
            expected = SETTLE;
            settle_cycles = 0;
          end
        end
      SETTLE:
        if (!ok_seen) begin
          expected = WAKE;
          bypass_cycles = 0;
        end else begin
          settle_cycles++;
          if (settle_cycles == N_RDY) expected = READY;
        end
      READY:
        if (!ok_seen) begin
          expected = WAKE;
          bypass_cycles = 0;
        end
    endcase
  endfunction

  // RATIO REFERENCE
  // The latches follow code and oe while the reference is in OFF, and keep what they saw at
  // the edge that leaves it.
  logic [2:0] code_taken [4];
  logic [3:0] oe_taken;

  function automatic void take_setting();
    for (int k = 0; k < 4; k++) code_taken[k] = code[k];
    oe_taken = oe;
  endfunction

  function automatic logic [3:0] group_lines(input logic [2:0] setting_code, input logic setting_oe);
    logic [3:0] lines;   // {4, 2, 1, u}, high for off
    lines[0] = !setting_oe;
    lines[1] = !(setting_oe && setting_code[0]);
    lines[2] = !(setting_oe && setting_code[1]);
    lines[3] = !(setting_oe && setting_code[2]);
    return lines;
  endfunction

  function automatic logic [3:0] expected_lines(input int k);
    if (expected == OFF) return group_lines(code[k], oe[k]);
    return group_lines(code_taken[k], oe_taken[k]);
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (expected == OFF || !rst_n) take_setting();
    if (!rst_n)                             clear_reference();
    else if (released_edges < RESET_STAGES) released_edges++;
    else                                    step_reference(en, bias_ok);
  end

  // CYCLE CHECK
  bit checking = 0;

  function automatic void compare(input string when);
    logic [2:0] want = table_outputs(expected);
    logic [3:0] lines;
    if ({pd, byp, ready} !== want)
      fail($sformatf("%s: pd byp ready %b%b%b, expected %b%b%b in %s",
                     when, pd, byp, ready, want[2], want[1], want[0], expected.name()));
    for (int k = 0; k < 4; k++) begin
      lines = expected_lines(k);
      if (off[k] !== lines)
        fail($sformatf("%s: output %0d group lines (4 2 1 u) %b, expected %b in %s",
                       when, k + 1, off[k], lines, expected.name()));
    end
  endfunction

  always @(negedge clk)
    if (checking) compare("cycle check");

  // STIMULUS HELPERS
  // A wait that would end within 1 ns of a clock edge is stretched by 2 ns, so that no
  // bench-driven input moves on a rising edge, and no group line on a falling one, where
  // the cycle check reads it.
  task automatic hold_for(input real ns);
    real phase;
    phase = $realtime + ns - FIRST_EDGE;
    phase = phase - PERIOD / 2 * $floor(phase / (PERIOD / 2));
    if (phase < 1.0 || phase > PERIOD / 2 - 1.0) ns += 2.0;
    #(ns);
  endtask

  // Waits for the given number of rising edges, then 2 to 98 ns more, from the fixed seed
  task automatic skew(input int cycles);
    repeat (cycles) @(posedge clk);
    hold_for($dist_uniform(seed, 2000, 98000) / 1000.0);
  endtask

  function automatic void set_all(input logic [2:0] setting_code, input logic setting_oe);
    for (int k = 0; k < 4; k++) code[k] = setting_code;
    oe = {4{setting_oe}};
  endfunction

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    en = 1'b0;
    ok_enable = 1'b1;
    ok_hold = 1'b0;
    set_all(3'd3, 1'b1);
    skew(1);
    rst_n = 1'b0;
    #1 compare("reset asserted");
    checking = 1;
    skew(2);
    rst_n = 1'b1;
    skew(4);
  endtask

  task automatic end_case();
    $display("case %s: %0d failures", case_name, case_failures);
  endtask

  // Polls at each falling clock edge, and returns the rising edge at which the output took
  // its value. A wait that runs out counts as a failure, since the case cannot go on.
  typedef enum {PD, BYP, RDY} port_t;

  function automatic logic port_value(input port_t port);
    case (port)
      PD:      return pd;
      BYP:     return byp;
      default: return ready;
    endcase
  endfunction

  task automatic await(input port_t port, input logic value, input int max_cycles,
                       output int at_edge, output bit seen);
    seen = 0;
    at_edge = 0;
    for (int i = 0; i <= max_cycles && !seen; i++) begin
      @(negedge clk);
      if (port_value(port) === value) begin
        seen = 1;
        at_edge = edges;
      end
    end
    if (!seen)
      fail($sformatf("%s never went to %b within %0d cycles", port.name(), value, max_cycles));
  endtask

  task automatic await_state(input state_t state, input int max_cycles, output bit seen);
    seen = 0;
    for (int i = 0; i <= max_cycles && !seen; i++) begin
      @(negedge clk);
      seen = (expected == state);
    end
    if (!seen) fail($sformatf("the reference never reached %s", state.name()));
  endtask

  task automatic expect_cycles(input string what, input int got, input int want);
    if (got != want) fail($sformatf("%s took %0d cycles, expected %0d", what, got, want));
  endtask

  // LATENCY CHECKS
  // Edge counts from the state table, kept apart from the reference model: an input change
  // reaches the state SYNC_STAGES edges after the first edge that samples it.
  task automatic check_power_up(output int pd_edge, output bit seen);
    await(PD, 1'b0, 2 * SYNC_STAGES + 4, pd_edge, seen);
    if (seen) expect_cycles("pd release after en", pd_edge - en_rise_edge, SYNC_STAGES);
  endtask

  task automatic check_power_down();
    int pd_edge;
    bit seen;
    await(PD, 1'b1, 2 * SYNC_STAGES + 4, pd_edge, seen);
    if (seen) expect_cycles("power-down after en fell", pd_edge - en_fall_edge, SYNC_STAGES);
  endtask

  // Bypass release and ready, counted from the edge that first saw bias_ok: from_edge, or
  // with LAST_OK_RISE the latest rise of bias_ok, read once the bypass is released
  localparam int LAST_OK_RISE = -1;

  task automatic check_release(input string what, input int from_edge);
    int byp_edge, ready_edge;
    bit seen;
    await(BYP, 1'b0, 80, byp_edge, seen);
    if (!seen) return;
    if (from_edge == LAST_OK_RISE) from_edge = ok_rise_edge;
    expect_cycles({"bypass release after ", what}, byp_edge - from_edge,
                  SYNC_STAGES - 1 + N_BYP);
    await(RDY, 1'b1, N_RDY + 4, ready_edge, seen);
    if (seen) expect_cycles("ready after the bypass release", ready_edge - byp_edge, N_RDY);
  endtask

  // bias_ok falls in SETTLE or READY: byp closes, and ready is low on the same edge
  task automatic check_fallback();
    int byp_edge;
    bit seen;
    await(BYP, 1'b1, 2 * SYNC_STAGES + 4, byp_edge, seen);
    if (seen) begin
      expect_cycles("bypass closing after bias_ok fell", byp_edge - ok_fall_edge, SYNC_STAGES);
      if (ready !== 1'b0) fail("ready still high with the bypass closed");
    end
  endtask

  task automatic wake_to_ready();
    int pd_edge;
    bit seen;
    en = 1'b1;
    check_power_up(pd_edge, seen);
    check_release("bias_ok", LAST_OK_RISE);
  endtask

  // SETTING CHECKS
  // Settings are held flat, output k's code in bits 3k+2 to 3k, kept apart from the
  // reference model. The model's outputs must stand as n/4 of one current, where n is
  // (code + 1) with oe high and 0 with oe low.
  typedef logic [11:0] codes_t;

  function automatic codes_t codes_now();
    return {code[3], code[2], code[1], code[0]};
  endfunction

  function automatic void apply(input codes_t codes, input logic [3:0] enables);
    for (int k = 0; k < 4; k++) code[k] = codes[3 * k +: 3];
    oe = enables;
  endfunction

  function automatic void check_setting(input string when, input codes_t codes,
                                        input logic [3:0] enables);
    real currents [4];
    real unit = 0.0;
    int  units [4];

    currents = '{iout1, iout2, iout3, iout4};
    for (int k = 0; k < 4; k++) begin
      logic [3:0] lines = group_lines(codes[3 * k +: 3], enables[k]);
      if (off[k] !== lines)
        fail($sformatf("%s: output %0d group lines (4 2 1 u) %b, expected %b for code %0d, oe %b",
                       when, k + 1, off[k], lines, codes[3 * k +: 3], enables[k]));
      units[k] = enables[k] ? codes[3 * k +: 3] + 1 : 0;
      if (units[k] > 0 && unit == 0.0) unit = currents[k] * 4.0 / units[k];
    end

    if (ready === 1'b1 && enables != 4'b0000 && !(unit > 0.0))
      fail($sformatf("%s: no output current with ready high", when));
    for (int k = 0; k < 4; k++)
      if ($abs(currents[k] - unit * units[k] / 4.0) > 1e-6 * unit + 1e-15)
        fail($sformatf("%s: output %0d carries %.4g A, expected %0d/4 of %.4g A",
                       when, k + 1, currents[k], units[k], unit));
  endfunction

  // CASES
  // Output k steps through the sixteen settings {oe, code}, one a burst, as the burst number
  // rotated left by k bits. The outputs then never share a setting, and every bit of one
  // output differs from the same bit of another in some burst, so swapped lines show.
  task automatic case_settings();
    codes_t     codes;
    logic [3:0] enables;
    begin_case("every code and oe on every output");
    for (int burst = 0; burst < 16; burst++) begin
      for (int k = 0; k < 4; k++) begin
        logic [3:0] setting = 4'((burst << k) | (burst >> (4 - k)));
        codes[3 * k +: 3] = setting[2:0];
        enables[k] = setting[3];
      end
      apply(codes, enables);
      skew(3);
      wake_to_ready();
      skew(2);
      check_setting($sformatf("burst %0d", burst), codes, enables);
      en = 1'b0;
      check_power_down();
      skew(1);
    end
    end_case();
  endtask

  // A change made four or more cycles after en rises waits for the next OFF, and one made
  // while en is low, two cycles before it rises, is taken (design review R53).
  localparam codes_t CODES_A = {3'd7, 3'd0, 3'd5, 3'd2};
  localparam codes_t CODES_B = {3'd1, 3'd6, 3'd3, 3'd4};

  task automatic case_late_change();
    int pd_edge;
    bit seen;
    begin_case("setting changed four cycles after en rises");
    apply(CODES_A, 4'b1011);
    skew(3);
    en = 1'b1;
    fork
      check_power_up(pd_edge, seen);
      hold_for(4 * PERIOD);
    join
    apply(CODES_B, 4'b0111);
    check_release("bias_ok", LAST_OK_RISE);
    skew(2);
    check_setting("at ready", CODES_A, 4'b1011);
    en = 1'b0;
    check_power_down();
    @(negedge clk);
    check_setting("in OFF", CODES_B, 4'b0111);
    skew(2);
    en = 1'b1;
    check_power_up(pd_edge, seen);
    check_release("bias_ok", LAST_OK_RISE);
    skew(2);
    check_setting("at ready in the next burst", CODES_B, 4'b0111);
    end_case();
  endtask

  task automatic case_early_change();
    int pd_edge;
    bit seen;
    begin_case("setting changed two cycles before en rises");
    apply(CODES_A, 4'b1101);
    wake_to_ready();
    skew(2);
    en = 1'b0;
    check_power_down();
    skew(3);
    apply(CODES_B, 4'b1110);
    skew(2);
    en = 1'b1;
    check_power_up(pd_edge, seen);
    @(negedge clk);
    check_setting("after pd fell", CODES_B, 4'b1110);
    check_release("bias_ok", LAST_OK_RISE);
    skew(2);
    check_setting("at ready", CODES_B, 4'b1110);
    end_case();
  endtask

  task automatic case_two_bursts();
    begin_case("two bursts");
    repeat (2) begin
      wake_to_ready();
      skew(20);
      en = 1'b0;
      check_power_down();
      skew(30);
    end
    end_case();
  endtask

  // One cycle of en low reaches the state as exactly one OFF cycle. With hold set, bias_ok
  // stays high through the gap, so only the synchroniser's clearing in OFF delays the count.
  task automatic case_en_gap(input bit hold);
    int pd_edge;
    bit seen;
    begin_case(hold ? "one-cycle en gap from READY, bias_ok held" :
                      "one-cycle en gap from READY");
    wake_to_ready();
    skew(10);
    ok_hold = hold;
    en = 1'b0;
    hold_for(PERIOD);
    en = 1'b1;
    check_power_down();
    check_power_up(pd_edge, seen);
    if (!seen) begin
      end_case();
      return;
    end
    if (hold) check_release("the gap", pd_edge + 1);
    else      check_release("bias_ok", LAST_OK_RISE);
    skew(10);
    end_case();
  endtask

  task automatic case_en_dropout(input bit hold);
    int pd_edge;
    bit seen;
    begin_case(hold ? "en dropout in the bypass window, bias_ok held" :
                      "en dropout in the bypass window");
    ok_hold = hold;
    en = 1'b1;
    await_state(WAKE, 10, seen);
    while (seen && bypass_cycles < 12) @(negedge clk);
    skew(1);
    en = 1'b0;
    check_power_down();
    skew($dist_uniform(seed, 0, 4));
    en = 1'b1;
    check_power_up(pd_edge, seen);
    if (seen) begin
      if (hold) check_release("the dropout", pd_edge + 1);
      else      check_release("bias_ok", LAST_OK_RISE);
    end
    skew(5);
    end_case();
  endtask

  task automatic case_bias_late();
    int pd_edge;
    bit seen;
    begin_case("bias_ok late");
    ok_enable = 1'b0;
    en = 1'b1;
    check_power_up(pd_edge, seen);
    skew(60);
    if (byp !== 1'b1 || ready !== 1'b0) fail("bypass released or ready without bias_ok");
    ok_enable = 1'b1;
    check_release("late bias_ok", LAST_OK_RISE);
    skew(5);
    end_case();
  endtask

  // bias_ok falls for one to three cycles, then rises again. In WAKE the count restarts,
  // and in SETTLE and READY the state falls back to WAKE with the bypass closed. A drop
  // made after the falling edge at into_state (the bypass count in WAKE, cycles elsewhere)
  // is seen SYNC_STAGES + 1 edges later, so the last drop that WAKE still sees is made at
  // a count of N_BYP - SYNC_STAGES - 2, and in SETTLE at N_RDY - SYNC_STAGES - 2.
  task automatic case_bias_drop(input state_t state, input int into_state);
    bit seen;
    begin_case($sformatf("bias_ok drop in %s at cycle %0d", state.name(), into_state));
    en = 1'b1;
    if (state == WAKE) begin
      await_state(WAKE, 10, seen);
      while (seen && bypass_cycles < into_state) @(negedge clk);
    end else begin
      await_state(state, 80, seen);
      repeat (into_state) @(negedge clk);
    end
    skew(1);
    if (bias_ok !== 1'b1) fail("bias_ok was not high before the drop");
    ok_enable = 1'b0;
    repeat (SYNC_STAGES) @(posedge clk);
    @(negedge clk);
    if (expected != state) fail($sformatf("the drop was seen in %s", expected.name()));
    if (state != WAKE) check_fallback();
    skew($dist_uniform(seed, 1, 3));
    ok_enable = 1'b1;
    check_release("bias_ok returned", LAST_OK_RISE);
    skew(5);
    end_case();
  endtask

  // A pulse shorter than a cycle reaches the synchroniser only if it spans a rising edge
  task automatic case_bias_glitch();
    begin_case("bias_ok glitches shorter than a cycle");
    en = 1'b1;
    for (int i = 0; i < 40; i++) begin
      skew($dist_uniform(seed, 0, 12));
      ok_enable = 1'b0;
      hold_for($dist_uniform(seed, 5000, 95000) / 1000.0);
      ok_enable = 1'b1;
    end
    skew(50);
    end_case();
  endtask

  // rst_n falls asynchronously, is held for one to four cycles with en high and bias_ok
  // driven, and rises off the clock grid. The state must read OFF at once, and the wake
  // must start again from the release.
  task automatic case_reset(input state_t state, input bit hold);
    int pd_edge, release_edge;
    bit seen;
    begin_case({"reset in ", state.name(), hold ? ", bias_ok held" : ""});
    en = 1'b1;
    ok_hold = hold;
    if (state == OFF) skew(1);
    else begin
      await_state(state, 80, seen);
      skew($dist_uniform(seed, 0, 2));
    end
    rst_n = 1'b0;
    #1 compare("reset asserted");
    skew($dist_uniform(seed, 1, 4));
    rst_n = 1'b1;
    release_edge = edges + 1;
    await(PD, 1'b0, RESET_STAGES + 2 * SYNC_STAGES + 4, pd_edge, seen);
    if (seen) begin
      expect_cycles("pd release after reset", pd_edge - release_edge, RESET_STAGES + SYNC_STAGES);
      if (hold) check_release("reset", pd_edge + 1);
      else      check_release("bias_ok", LAST_OK_RISE);
    end
    skew(5);
    end_case();
  endtask

  task automatic case_short_reset();
    begin_case("reset pulse shorter than a cycle in READY");
    wake_to_ready();
    skew(5);
    rst_n = 1'b0;
    #1 compare("reset asserted");
    hold_for($dist_uniform(seed, 5000, 60000) / 1000.0);
    rst_n = 1'b1;
    check_release("bias_ok", LAST_OK_RISE);
    skew(5);
    end_case();
  endtask

  // en, the bias_ok gate, code and oe move at random, from glitches to long holds, for a few
  // thousand cycles, and the reference alone judges the outcome.
  task automatic case_random();
    int cycles;
    begin_case("random en, bias_ok, code and oe");
    fork
      repeat (120) begin
        cycles = $dist_uniform(seed, 0, 3);
        if ($dist_uniform(seed, 0, 3) == 0) cycles += $dist_uniform(seed, 20, 60);
        skew(cycles);
        en = !en;
      end
      repeat (160) begin
        skew($dist_uniform(seed, 0, 30));
        ok_enable = !ok_enable;
      end
      repeat (200) begin
        int k;
        skew($dist_uniform(seed, 0, 20));
        k = $dist_uniform(seed, 0, 3);
        if ($dist_uniform(seed, 0, 3) == 0) oe[k] = !oe[k];
        else code[k] = 3'($dist_uniform(seed, 0, 7));
      end
    join
    skew(10);
    end_case();
  endtask

  // RUN
  initial begin
    case_two_bursts();
    case_en_gap(0);
    case_en_gap(1);
    case_en_dropout(0);
    case_en_dropout(1);
    case_bias_late();
    case_bias_drop(WAKE, 1);
    case_bias_drop(WAKE, 11);
    case_bias_drop(WAKE, N_BYP - SYNC_STAGES - 2);
    case_bias_drop(SETTLE, 0);
    case_bias_drop(SETTLE, N_RDY - SYNC_STAGES - 2);
    case_bias_drop(READY, 0);
    case_bias_drop(READY, 10);
    case_bias_glitch();
    case_reset(OFF, 0);
    case_reset(WAKE, 0);
    case_reset(WAKE, 1);
    case_reset(SETTLE, 0);
    case_reset(READY, 0);
    case_reset(READY, 1);
    case_short_reset();
    case_settings();
    case_late_change();
    case_early_change();
    case_random();
    $display("failures = %0d", failures);
    $finish;
  end

  // A case stuck in a wait ends the run with an error, so the bench gives no figure.
  initial begin
    #5ms;
    $fatal(1, "seq_tb: no result after 5 ms of simulated time, in case %s", case_name);
  end

endmodule
