// Luzrot wake-up sequencer, first cut.
// An enable seen on clk raises pwr_on and kick and latches the range; arm
// follows one cycle later. When en falls, arm drops first and pwr_on one edge
// later, then en is ignored for four cycles. valid is ready through two flops.
// While idle the clock is stopped at the kit's clock gate, so only the gate and
// the clk input toggle, and en still wakes the sequencer on the next edge.
`timescale 1ns / 1ps

module luzrot_seq (
  input  logic en,
  input  logic clk,
  input  logic rst_n,
  input  logic range_b,
  input  logic ready,
  output logic pwr_on,
  output logic kick,
  output logic arm,
  output logic range,
  output logic valid,
  output logic fault
);

  localparam logic [2:0] HOLD_OFF = 3'd4;

  typedef enum logic [2:0] {IDLE, POWER, ARMED, DISARM, HOLD} state_t;

  state_t     state;
  logic       gclk;
  logic       busy;
  logic [2:0] hold;
  logic [1:0] ready_sync;

  // clock runs while not idle, and while en asks for a wake-up
  assign busy = en | (state != IDLE);

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK (clk),
    .GATE(busy),
    .GCLK(gclk)
  );

  // power, kick, arm and range
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= IDLE;
      pwr_on <= 1'b0;
      kick   <= 1'b0;
      arm    <= 1'b0;
      range  <= 1'b0;
      hold   <= '0;
    end else begin
      case (state)
        IDLE: if (en) begin
          state  <= POWER;
          pwr_on <= 1'b1;
          kick   <= 1'b1;
          range  <= range_b;
        end
        POWER: if (en) begin
          state <= ARMED;
          arm   <= 1'b1;
        end else begin
          state  <= HOLD;
          pwr_on <= 1'b0;
          kick   <= 1'b0;
          hold   <= HOLD_OFF;
        end
        ARMED: if (!en) begin
          state <= DISARM;
          arm   <= 1'b0;
        end
        DISARM: begin
          state  <= HOLD;
          pwr_on <= 1'b0;
          kick   <= 1'b0;
          hold   <= HOLD_OFF;
        end
        HOLD: begin
          hold <= hold - 1'b1;
          if (hold == 3'd1) state <= IDLE;
        end
        default: state <= IDLE;
      endcase
    end
  end

  // ready synchroniser
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) ready_sync <= '0;
    else        ready_sync <= {ready_sync[0], ready & pwr_on};
  end

  assign valid = ready_sync[1];

  // timeout, retry and fault come in a later cut
  assign fault = 1'b0;

endmodule
