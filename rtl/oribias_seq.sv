// Power-down sequencer that brings the oribias current reference up behind its bypass.
module oribias_seq #(
  parameter int N_BYP = 25,
  parameter int N_RDY = 5
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic bias_ok,
  input  logic [2:0] code1,
  input  logic [2:0] code2,
  input  logic [2:0] code3,
  input  logic [2:0] code4,
  input  logic oe1,
  input  logic oe2,
  input  logic oe3,
  input  logic oe4,
  output logic pd,
  output logic byp,
  output logic ready,
  output logic off1_u,
  output logic off1_1,
  output logic off1_2,
  output logic off1_4,
  output logic off2_u,
  output logic off2_1,
  output logic off2_2,
  output logic off2_4,
  output logic off3_u,
  output logic off3_1,
  output logic off3_2,
  output logic off3_4,
  output logic off4_u,
  output logic off4_1,
  output logic off4_2,
  output logic off4_4
);

  // The state bits are the output flops themselves, {pd, byp, ready}.
  localparam logic [2:0] OFF    = 3'b110;
  localparam logic [2:0] WAKE   = 3'b010;
  localparam logic [2:0] SETTLE = 3'b000;
  localparam logic [2:0] READY  = 3'b001;

  localparam int COUNT_MAX   = (N_BYP > N_RDY) ? N_BYP : N_RDY;
  localparam int COUNT_WIDTH = (COUNT_MAX > 1) ? $clog2(COUNT_MAX) : 1;
  localparam logic [COUNT_WIDTH-1:0] BYP_LAST = COUNT_WIDTH'(N_BYP - 1);
  localparam logic [COUNT_WIDTH-1:0] RDY_LAST = COUNT_WIDTH'(N_RDY - 1);

  logic [2:0] state, state_next;
  logic [COUNT_WIDTH-1:0] count, count_next;

  // RESET SYNCHRONISER
  logic [1:0] rst_pipe;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_pipe <= 2'b00;
    else        rst_pipe <= {rst_pipe[0], 1'b1};

  assign rst_sync_n = rst_pipe[1];

  // INPUT SYNCHRONISERS
  logic [1:0] en_pipe, bias_pipe;
  logic       en_seen, bias_seen;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) en_pipe <= 2'b00;
    else             en_pipe <= {en_pipe[0], en};

  // Both bias_ok stages are cleared while in OFF. A one-cycle OFF would otherwise
  // let the value from before the gap reach WAKE and start the bypass count early.
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)       bias_pipe <= 2'b00;
    else if (state == OFF) bias_pipe <= 2'b00;
    else                   bias_pipe <= {bias_pipe[0], bias_ok};

  assign en_seen   = en_pipe[1];
  assign bias_seen = bias_pipe[1];

  // NEXT STATE
  always_comb begin
    state_next = state;
    count_next = '0;

    if (!en_seen) begin
      state_next = OFF;
    end else begin
      case (state)
        OFF: state_next = WAKE;

        WAKE:
          if (bias_seen) begin
            if (count == BYP_LAST) state_next = SETTLE;
            else                   count_next = count + 1'b1;
          end

        SETTLE:
          if (!bias_seen)             state_next = WAKE;
          else if (count == RDY_LAST) state_next = READY;
          else                        count_next = count + 1'b1;

        READY:
          if (!bias_seen) state_next = WAKE;

        default: state_next = OFF;
      endcase
    end
  end

  // STATE AND OUTPUT FLOPS
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state <= OFF;
      count <= '0;
    end else begin
      state <= state_next;
      count <= count_next;
    end

  assign {pd, byp, ready} = state;

  // RATIO LATCHES
  // Transparent while pd is high and closed by its fall, so that the groups never switch in
  // a running core (design review R36, R42). The inputs are static configuration and pass
  // no synchroniser. A change near the closing edge can be taken in part (R53).
  logic [2:0] code_held [4];
  logic [3:0] oe_held;

  always_latch
    if (pd) begin
      code_held[0] <= code1;
      code_held[1] <= code2;
      code_held[2] <= code3;
      code_held[3] <= code4;
      oe_held      <= {oe4, oe3, oe2, oe1};
    end

  // GROUP LINES
  // Active high, so that a level shifter's power-down default turns its group off
  logic [3:0] off [4];   // {4, 2, 1, u} of each output

  for (genvar k = 0; k < 4; k++) begin : lines
    assign off[k] = ~({4{oe_held[k]}} & {code_held[k], 1'b1});
  end

  assign {off1_4, off1_2, off1_1, off1_u} = off[0];
  assign {off2_4, off2_2, off2_1, off2_u} = off[1];
  assign {off3_4, off3_2, off3_1, off3_u} = off[2];
  assign {off4_4, off4_2, off4_1, off4_u} = off[3];

endmodule
