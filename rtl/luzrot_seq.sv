// Luzrot wake-up sequencer.
// An enable seen on a clk edge raises pwr_on and kick and latches range_b;
// arm follows one cycle later, and valid rises once ready has passed a
// two-flop synchroniser. If valid has not risen by the sixteenth edge after
// the kick, the macro is powered down and kicked once more; a second miss
// raises fault until en falls. Every power-down, and the release of rst_n, is
// followed by four cycles of hold-off in which en is ignored, and in IDLE with
// en low the clock stops at the kit's clock gate.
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

  // miss at the sixteenth edge after the kick
  localparam logic [3:0] LAST_WAIT = 4'd15;

  typedef enum logic [3:0] {
    IDLE, POWER, WAIT, RUN, DISARM, HOLD, MISS, RETRY, FAULT
  } state_t;

  state_t     state;
  logic       gclk;
  logic       busy;
  logic [3:0] timer;
  logic [3:0] off;
  logic       second;
  logic       ready_s1;

  // clock runs except in IDLE with en low
  assign busy = en | (state != IDLE);

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK (clk),
    .GATE(busy),
    .GCLK(gclk)
  );

  // synchroniser, first flop; valid is the second
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) ready_s1 <= 1'b0;
    else        ready_s1 <= ready & pwr_on;
  end

  // Reset puts the sequencer in HOLD. The off-time count is a thermometer, so
  // a release of rst_n next to a clk edge changes only off[0] at that edge:
  // it doubles as the reset synchroniser.
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= HOLD;
      timer  <= '0;
      off    <= '0;
      second <= 1'b0;
      pwr_on <= 1'b0;
      kick   <= 1'b0;
      arm    <= 1'b0;
      range  <= 1'b0;
      valid  <= 1'b0;
      fault  <= 1'b0;
    end else begin
      case (state)
        IDLE: if (en) begin
          state  <= POWER;
          pwr_on <= 1'b1;
          kick   <= 1'b1;
          range  <= range_b;
          timer  <= '0;
          second <= 1'b0;
        end

        POWER: begin
          timer <= timer + 1'b1;
          if (!en) state <= DISARM;
          else begin
            state <= WAIT;
            arm   <= 1'b1;
          end
        end

        // valid rises on the edge after ready_s1 first sees ready
        WAIT: begin
          timer <= timer + 1'b1;
          if (!en) begin
            state <= DISARM;
            arm   <= 1'b0;
          end else if (ready_s1) begin
            state <= RUN;
            valid <= 1'b1;
          end else if (timer == LAST_WAIT) begin
            state <= MISS;
            arm   <= 1'b0;
          end
        end

        // woken: no timeout; valid follows ready
        RUN: if (!en) begin
          state <= DISARM;
          arm   <= 1'b0;
          valid <= 1'b0;
        end else begin
          valid <= ready_s1;
        end

        DISARM: begin
          state  <= HOLD;
          pwr_on <= 1'b0;
          kick   <= 1'b0;
          off    <= '0;
        end

        // en ignored for four edges
        HOLD: begin
          off <= {off[2:0], 1'b1};
          if (off[2]) state <= IDLE;
        end

        MISS: begin
          pwr_on <= 1'b0;
          kick   <= 1'b0;
          off    <= '0;
          if (!en)        state <= HOLD;
          else if (second) begin
            state <= FAULT;
            fault <= 1'b1;
          end else         state <= RETRY;
        end

        // powered down for four cycles, then the second kick
        RETRY: begin
          off <= {off[2:0], 1'b1};
          if (!en) begin
            state <= HOLD;
            off   <= '0;
          end else if (off[2]) begin
            state  <= POWER;
            pwr_on <= 1'b1;
            kick   <= 1'b1;
            timer  <= '0;
            second <= 1'b1;
          end
        end

        FAULT: if (!en) begin
          state <= HOLD;
          fault <= 1'b0;
          off   <= '0;
        end

        default: begin
          state  <= HOLD;
          pwr_on <= 1'b0;
          kick   <= 1'b0;
          arm    <= 1'b0;
          valid  <= 1'b0;
          fault  <= 1'b0;
          off    <= '0;
        end
      endcase
    end
  end

endmodule
