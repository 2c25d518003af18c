// Behavioural model of the Luzrot analog macro, as the sequencer sees it.
// Each rise of pwr_on (with kick) starts an attempt; ready rises
// rise_ns[attempt] after it (never if negative), stays high high_ns (for good
// if negative), and falls fall_ns after pwr_on falls. Attempts past the last
// use the last entry; configure starts the count again.
`timescale 1ns / 1ps

module luzrot_macro_model (
  input  logic pwr_on,
  input  logic kick,
  input  logic arm,
  input  logic range,
  output logic ready
);

  localparam int ATTEMPTS = 2;

  real rise_ns [ATTEMPTS];
  real high_ns;
  real fall_ns;
  int  attempt;
  int  epoch;

  initial begin
    ready      = 1'b0;
    rise_ns[0] = 12.0;
    rise_ns[1] = 12.0;
    high_ns    = -1.0;
    fall_ns    = 0.5;
    attempt    = 0;
    epoch      = 0;
  end

  // new behaviour; attempts counted from here
  task automatic configure(input real first_ns, input real second_ns, input real hold_ns);
    rise_ns[0] = first_ns;
    rise_ns[1] = second_ns;
    high_ns    = hold_ns;
    attempt    = 0;
  endtask

  // Each event carries the epoch it was scheduled in; a later edge of
  // pwr_on moves the epoch on and so voids it.
  int  rise_tok = 0;
  int  drop_tok = 0;
  int  fall_tok = 0;
  real delay_ns;

  always @(posedge pwr_on) begin
    epoch    = epoch + 1;
    delay_ns = rise_ns[attempt < ATTEMPTS ? attempt : ATTEMPTS - 1];
    attempt  = attempt + 1;
    if (delay_ns >= 0.0) rise_tok <= #(delay_ns) epoch;
  end

  always @(rise_tok) begin
    if (rise_tok == epoch && pwr_on && kick) begin
      ready = 1'b1;
      if (high_ns >= 0.0) drop_tok <= #(high_ns) epoch;
    end
  end

  always @(drop_tok) if (drop_tok == epoch) ready = 1'b0;

  always @(negedge pwr_on) begin
    epoch    = epoch + 1;
    fall_tok <= #(fall_ns) epoch;
  end

  always @(fall_tok) if (fall_tok == epoch) ready = 1'b0;

endmodule
