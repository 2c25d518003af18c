// Reset test of the Luzrot wake-up sequencer.
// rst_n is driven low with the inputs in various states (en high, ready high
// or unknown, mid-shot, in fault), then released. From the first assertion on,
// every output is sampled at every clk edge and half a cycle after it, and
// just after each change of rst_n; each sample of an output that is x or z
// counts once. Prints unknown_outputs = N.
`timescale 1ns / 1ps

module tb_luzrot_seq_reset;

  localparam real PERIOD_NS   = 4.0;
  localparam real WATCHDOG_NS = 50_000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic range_b = 1'b0;
  logic ready_in = 1'b0;
  logic use_model = 1'b0;
  wire  ready_model;
  wire  ready = use_model ? ready_model : ready_in;
  wire  pwr_on, kick, arm, range, valid, fault;

  luzrot_seq dut (
    .en(en), .clk(clk), .rst_n(rst_n), .range_b(range_b), .ready(ready),
    .pwr_on(pwr_on), .kick(kick), .arm(arm), .range(range), .valid(valid), .fault(fault)
  );

  luzrot_macro_model mac (
    .pwr_on(pwr_on), .kick(kick), .arm(arm), .range(range), .ready(ready_model)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  int  unknown_outputs = 0;
  int  samples = 0;
  bit  counting = 1'b0;

  task automatic sample(input string where);
    logic [5:0] outs;
    outs = {pwr_on, kick, arm, range, valid, fault};
    samples++;
    for (int i = 0; i < 6; i++) begin
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
        unknown_outputs++;
        if (unknown_outputs <= 12)
          $display("  unknown at %0.1f ns (%s): {pwr_on kick arm range valid fault} = %b",
                   $realtime, where, outs);
      end
    end
  endtask

  always @(posedge clk) if (counting) begin
    #0.01;
    sample("edge");
  end
  always @(negedge clk) if (counting) sample("mid-cycle");
  always @(negedge rst_n) begin
    counting = 1'b1;
    #0.01;
    sample("reset asserted");
  end
  always @(posedge rst_n) begin
    #0.01;
    if (counting) sample("reset released");
  end

  // changes land 0.3 ns after an edge, as from a flop on clk
  task automatic edges(input int n);
    repeat (n) @(posedge clk);
    #0.3;
  endtask

  initial begin
    #(WATCHDOG_NS);
    unknown_outputs++;
    $display("error: watchdog at %0.1f ns", $realtime);
    $display("unknown_outputs = %0d", unknown_outputs);
    $fatal(1, "reset test did not finish");
  end

  initial begin
    $display("reset test: outputs sampled at each edge, mid-cycle and at rst_n changes");
    mac.configure(13.0, 13.0, -1.0);

    // power-on: asserted before the first clk edge, so nothing but the
    // reset sets the outputs; en high, ready high, range_b high
    en       = 1'b1;
    ready_in = 1'b1;
    range_b  = 1'b1;
    #0.5 rst_n = 1'b0;
    edges(3);
    #1.2 rst_n = 1'b1;
    edges(30);

    // ready and range_b unknown through the reset and the hold-off
    use_model = 1'b0;
    ready_in  = 1'bx;
    #0.8 rst_n = 1'b0;
    range_b = 1'bx;
    edges(2);
    en = 1'b0;
    range_b = 1'b0;
    #1.2 rst_n = 1'b1;
    edges(3);
    ready_in = 1'b0;
    edges(10);

    // en unknown during the reset, released low: idle, clock stopped
    #0.8 rst_n = 1'b0;
    en = 1'bx;
    edges(2);
    en = 1'b0;
    #1.2 rst_n = 1'b1;
    edges(20);

    // mid-shot, valid high; ready goes unknown with the reset
    use_model = 1'b1;
    en = 1'b1;
    edges(15);
    #0.8 rst_n = 1'b0;
    use_model = 1'b0;
    ready_in  = 1'bx;
    edges(2);
    #1.2 rst_n = 1'b1;
    edges(2);
    use_model = 1'b1;
    edges(30);

    // in fault, with en high
    use_model = 1'b0;
    ready_in  = 1'b0;
    en = 1'b0;
    edges(12);
    en = 1'b1;
    edges(45);
    #0.8 rst_n = 1'b0;
    edges(1);
    #1.2 rst_n = 1'b1;
    edges(10);

    // during the retry's off time
    en = 1'b0;
    edges(12);
    en = 1'b1;
    edges(19);
    #0.8 rst_n = 1'b0;
    edges(1);
    #1.2 rst_n = 1'b1;
    edges(10);

    // a short pulse between edges, in the hold-off
    #0.8 rst_n = 1'b0;
    #0.5 rst_n = 1'b1;
    edges(3);

    // held low for long with the clock gated before it
    en = 1'b0;
    edges(20);
    #0.8 rst_n = 1'b0;
    edges(20);
    #1.2 rst_n = 1'b1;
    edges(20);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
