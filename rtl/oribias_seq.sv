// Power-down sequencer that brings the oribias current reference up behind its bypass.
module oribias_seq #(
  parameter int N_BYP = 25,
  parameter int N_RDY = 5
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic bias_ok,
  output logic pd,
  output logic byp,
  output logic ready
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

endmodule
