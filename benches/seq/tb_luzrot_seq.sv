// Self-checking bench of the Luzrot wake-up sequencer.
// A reference model predicts every output on every clk cycle from the wake-up
// sequence; the outputs are compared half a cycle after each edge, and a few
// cases also check edge counts taken straight from the sequence. Prints
// failures = N and exits 0; a watchdog that fires exits non-zero.
`timescale 1ns / 1ps

module tb_luzrot_seq;

  localparam real PERIOD_NS   = 4.0;
  localparam real EN_DELAY_NS = 0.3;       // en leaves a flop on clk
  localparam real SAMPLE_NS   = 2.5;       // compare point after each edge
  localparam real WATCHDOG_NS = 200_000.0;
  localparam int  HOLD_EDGES  = 4;
  localparam int  WAIT_EDGES  = 16;
  localparam int  RETRY_EDGES = 4;         // pwr_on low from miss to second kick
  localparam int  SHOW_MAX    = 12;        // mismatches printed a case

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic range_b = 1'b0;
  wire  ready;
  wire  pwr_on, kick, arm, range, valid, fault;

  luzrot_seq dut (
    .en(en), .clk(clk), .rst_n(rst_n), .range_b(range_b), .ready(ready),
    .pwr_on(pwr_on), .kick(kick), .arm(arm), .range(range), .valid(valid), .fault(fault)
  );

  luzrot_macro_model mac (
    .pwr_on(pwr_on), .kick(kick), .arm(arm), .range(range), .ready(ready)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // ---------------------------------------------------------------- reference
  // Its own view of the sequence: the shot's phase as counters and flags.
  bit e_pwr, e_arm, e_range, e_valid, e_fault;
  bit e_sync1;            // first synchroniser flop
  bit e_second;           // this attempt is the retry
  bit e_woken;            // valid has risen in this attempt
  int e_age;              // edges since the kick
  int e_hold;             // hold-off edges still to pass (en ignored)
  int e_retry;            // edges to the second kick
  bit e_faulted;
  int e_down;             // 0 none, 1 end of shot, 2 miss: pwr_on falls next edge

  function automatic bit ref_idle();
    return !e_pwr && e_hold == 0 && e_retry == 0 && !e_faulted && e_down == 0;
  endfunction

  task automatic ref_reset();
    {e_pwr, e_arm, e_range, e_valid, e_fault, e_sync1} = '0;
    {e_second, e_woken, e_faulted} = '0;
    e_age   = 0;
    e_retry = 0;
    e_down  = 0;
    e_hold  = HOLD_EDGES;
  endtask

  task automatic ref_kick(input bit retry, input bit rb);
    e_pwr    = 1'b1;
    e_age    = 0;
    e_woken  = 1'b0;
    e_second = retry;
    if (!retry) e_range = rb;
  endtask

  // one clk edge; en_s, rdy_s, rb_s as sampled at it
  task automatic ref_edge(input bit en_s, input bit rdy_s, input bit rb_s);
    bit sync_old;
    sync_old = e_sync1;
    e_sync1  = rdy_s & e_pwr;
    if (e_hold > 0) begin
      e_hold--;
    end else if (e_down != 0) begin
      e_pwr = 1'b0;
      if (e_down == 2 && en_s && !e_second) e_retry = RETRY_EDGES;
      else if (e_down == 2 && en_s) begin
        e_faulted = 1'b1;
        e_fault   = 1'b1;
      end else e_hold = HOLD_EDGES;
      e_down = 0;
    end else if (e_faulted) begin
      if (!en_s) begin
        e_faulted = 1'b0;
        e_fault   = 1'b0;
        e_hold    = HOLD_EDGES;
      end
    end else if (e_retry > 0) begin
      if (!en_s) begin
        e_retry = 0;
        e_hold  = HOLD_EDGES;
      end else begin
        e_retry--;
        if (e_retry == 0) ref_kick(1'b1, rb_s);
      end
    end else if (e_pwr) begin
      if (!en_s) begin
        e_arm   = 1'b0;
        e_valid = 1'b0;
        e_down  = 1;
      end else if (e_age == 0) begin
        e_arm = 1'b1;
        e_age++;
      end else if (!e_woken) begin
        if (sync_old) begin
          e_valid = 1'b1;
          e_woken = 1'b1;
        end else if (e_age == WAIT_EDGES - 1) begin
          e_arm  = 1'b0;
          e_down = 2;
        end
        e_age++;
      end else begin
        e_valid = sync_old;
      end
    end else if (en_s) begin
      ref_kick(1'b0, rb_s);
    end
  endtask

  // ------------------------------------------------------------------ checks
  int    failures = 0;
  int    checks = 0;
  int    gclk_edges = 0;
  int    gclk_idle_edges = 0;
  int    edge_no = 0;
  int    case_failures = 0;
  int    case_shown = 0;
  string case_name = "start";
  string misses = "";
  int    cases = 0;
  bit    expect_idle;        // the last edge found the sequencer idle, en low
  bit    rdy_hist [2];       // ready at the last two edges
  bit    pwr_hist;           // pwr_on at the edge before the last
  bit    pwr_last;
  logic  valid_last = 1'b0;
  int    gclk_mark = 0;
  bit    checking = 1'b0;
  bit    gclk_armed = 1'b0;   // a whole window since checking began

  task automatic fail(input string what);
    failures++;
    case_failures++;
    if (case_shown < SHOW_MAX)
      $display("  miss at %0.1f ns, edge %0d, %s: %s", $realtime, edge_no, case_name, what);
    case_shown++;
  endtask

  task automatic check_bit(input string name, input logic got, input bit want);
    checks++;
    if (got !== want) fail($sformatf("%s is %b, expected %b", name, got, want));
  endtask

  always @(posedge dut.gclk) gclk_edges++;

  // what each case went through
  int n_kick = 0, n_valid = 0, n_fault = 0;
  int c_kick, c_valid, c_fault;
  always @(posedge pwr_on) n_kick++;
  always @(posedge valid) n_valid++;
  always @(posedge fault) n_fault++;

  always @(posedge clk) begin
    edge_no++;
    expect_idle = rst_n && !en && ref_idle();
    rdy_hist[1] = rdy_hist[0];
    rdy_hist[0] = (ready === 1'b1);
    pwr_hist    = pwr_last;
    pwr_last    = (pwr_on === 1'b1);
    if (rst_n) ref_edge(en, ready === 1'b1, range_b);
  end

  always @(negedge rst_n) ref_reset();

  // clear at once on reset
  always @(negedge rst_n) begin
    #0.1;
    if (checking) begin
      check_bit("pwr_on at reset", pwr_on, 1'b0);
      check_bit("kick at reset", kick, 1'b0);
      check_bit("arm at reset", arm, 1'b0);
    end
  end

  always @(posedge clk) begin
    #(SAMPLE_NS);
    if (checking) begin
      check_bit("pwr_on", pwr_on, e_pwr);
      check_bit("kick", kick, e_pwr);
      check_bit("arm", arm, e_arm);
      check_bit("range", range, e_range);
      check_bit("valid", valid, e_valid);
      check_bit("fault", fault, e_fault);
      // valid only from ready seen by both flops
      checks++;
      if (valid === 1'b1 && valid_last !== 1'b1 && !(rdy_hist[1] && pwr_hist))
        fail("valid rose before the synchroniser saw ready");
      // clock gated exactly when idle with en low
      if (gclk_armed) begin
        checks++;
        if (expect_idle && gclk_edges != gclk_mark) begin
          gclk_idle_edges += gclk_edges - gclk_mark;
          fail("gclk ran while idle");
        end else if (!expect_idle && gclk_edges != gclk_mark + 1)
          fail($sformatf("%0d gclk edges in a busy cycle", gclk_edges - gclk_mark));
      end
      gclk_armed = 1'b1;
    end
    valid_last = valid;
    gclk_mark  = gclk_edges;
  end

  // -------------------------------------------------------------- stimulus
  // every change lands EN_DELAY_NS after an edge, as from a flop on clk
  task automatic edges(input int n);
    repeat (n) @(posedge clk);
    #(EN_DELAY_NS);
  endtask

  task automatic begin_case(input string name);
    case_name     = name;
    case_failures = 0;
    case_shown    = 0;
    c_kick        = n_kick;
    c_valid       = n_valid;
    c_fault       = n_fault;
    cases++;
  endtask

  // kicks, valid rises and fault rises in the case so far
  task automatic expect_counts(input int kicks, input int valids, input int faults);
    expect_int("kicks", n_kick - c_kick, kicks);
    expect_int("valid rises", n_valid - c_valid, valids);
    expect_int("fault rises", n_fault - c_fault, faults);
  endtask

  task automatic end_case();
    $display("case %-26s %s (%0d failed checks; kicks %0d, valid %0d, fault %0d)", case_name,
             case_failures == 0 ? "pass" : "MISS", case_failures,
             n_kick - c_kick, n_valid - c_valid, n_fault - c_fault);
    if (case_failures != 0) misses = {misses, " ", case_name};
  endtask

  // explicit figure from the sequence, beside the reference
  task automatic expect_int(input string what, input int got, input int want);
    checks++;
    if (got != want) fail($sformatf("%s is %0d, expected %0d", what, got, want));
  endtask

  // edges until a level is seen at a compare point (-1 past limit);
  // returns at that compare point
  task automatic edges_until(input int which, input int limit, output int n);
    n = 0;
    forever begin
      @(posedge clk);
      #(SAMPLE_NS);
      n++;
      if ((which == 0 && pwr_on === 1'b1) || (which == 1 && arm === 1'b1) ||
          (which == 2 && valid === 1'b1) || (which == 3 && fault === 1'b1) ||
          (which == 4 && pwr_on === 1'b0))
        break;
      if (n >= limit) begin
        n = -1;
        break;
      end
    end
  endtask

  localparam int PWR = 0, ARM = 1, VALID = 2, FAULT = 3, PWR_LOW = 4;

  task automatic settle();
    en = 1'b0;
    edges(12);
  endtask

  // one shot: en high for len edges
  task automatic shot(input int len);
    en = 1'b1;
    edges(len);
    en = 1'b0;
  endtask

  int n, m, seed, k;
  real d1, d2, hold;

  initial begin
    #(WATCHDOG_NS);
    failures++;
    $display("error: watchdog at %0.1f ns in case %s", $realtime, case_name);
    $display("failures = %0d", failures);
    $fatal(1, "sequencer bench did not finish");
  end

  initial begin
    $display("sequencer bench: clk %0.1f ns, compare %0.1f ns after each edge", PERIOD_NS, SAMPLE_NS);
    mac.configure(12.0, 12.0, -1.0);

    // power-on reset with en low
    begin_case("power_on_reset");
    #0.5 rst_n = 1'b0;
    checking = 1'b1;
    edges(3);
    #1.2 rst_n = 1'b1;
    edges(12);
    end_case();

    // ready after a set delay, inside the 8 to 22 ns seen in practice
    begin_case("ready_13ns");
    mac.configure(13.0, 13.0, -1.0);
    en = 1'b1;
    edges_until(PWR, 4, n);
    expect_int("edges from en to pwr_on", n, 1);
    edges_until(ARM, 4, n);
    expect_int("edges from pwr_on to arm", n, 1);
    // ready at 13 ns after the kick: s1 at edge 4, valid at edge 5
    edges_until(VALID, 20, n);
    expect_int("edges from arm to valid", n, 4);
    edges(20);
    settle();
    end_case();

    begin_case("ready_8ns_and_22ns");
    mac.configure(8.2, 8.2, -1.0);
    shot(30);
    edges(12);
    mac.configure(21.9, 21.9, -1.0);
    shot(30);
    settle();
    end_case();

    // deadline: s1 sees ready at edge 15 (valid at 16), or only at 16 (miss)
    begin_case("ready_at_deadline");
    mac.configure(59.0, 12.0, -1.0);
    en = 1'b1;
    edges_until(PWR, 4, n);
    edges_until(VALID, 30, n);
    expect_int("edges from kick to valid", n, WAIT_EDGES);
    edges(20);
    settle();
    expect_counts(1, 1, 0);
    end_case();

    begin_case("ready_just_past_deadline");
    mac.configure(61.0, 12.0, -1.0);
    en = 1'b1;
    edges_until(PWR, 4, n);
    edges_until(PWR_LOW, 40, n);
    expect_int("edges from kick to power-down", n, WAIT_EDGES + 1);
    edges_until(PWR, 10, n);
    expect_int("edges from power-down to the second kick", n, RETRY_EDGES);
    edges(30);
    settle();
    expect_counts(2, 1, 0);
    end_case();

    // never: retry, then fault held until en falls, then the hold-off
    begin_case("never_retry_fault");
    mac.configure(-1.0, -1.0, -1.0);
    en = 1'b1;
    edges_until(PWR, 4, n);
    edges_until(FAULT, 80, n);
    expect_int("edges from the first kick to fault", n,
               WAIT_EDGES + 1 + RETRY_EDGES + WAIT_EDGES + 1);
    edges(60);
    checks++;
    if (fault !== 1'b1 || pwr_on !== 1'b0) fail("fault not held, or powered, while en stays high");
    en = 1'b0;
    edges(9);
    mac.configure(12.0, 12.0, -1.0);
    shot(20);
    settle();
    end_case();

    // late: rises after the power-down began, ready falls with pwr_on
    begin_case("late_then_ok");
    mac.configure(66.0, 12.0, -1.0);
    shot(60);
    settle();
    expect_counts(2, 1, 0);
    end_case();

    begin_case("late_twice_fault");
    mac.configure(66.0, 66.0, -1.0);
    shot(70);
    settle();
    expect_counts(2, 0, 1);
    end_case();

    // rises, then drops in mid-shot; then a short ready pulse
    begin_case("ready_drops");
    mac.configure(13.0, 13.0, 30.0);
    shot(40);
    edges(12);
    mac.configure(13.0, 13.0, 3.5);
    shot(40);
    edges(12);
    mac.configure(13.0, 13.0, 0.6);
    shot(40);
    settle();
    expect_counts(4, 2, 1);
    end_case();

    // en short: falls before arm, and on arm's edge
    begin_case("en_short");
    mac.configure(13.0, 13.0, -1.0);
    shot(1);
    edges(10);
    shot(2);
    edges(10);
    shot(3);
    settle();
    expect_counts(3, 0, 0);
    end_case();

    begin_case("en_long");
    mac.configure(17.0, 17.0, -1.0);
    shot(400);
    settle();
    end_case();

    // minimum off time: six cycles low; one fewer waits a cycle
    begin_case("min_off_time");
    mac.configure(13.0, 13.0, -1.0);
    for (k = 6; k >= 1; k--) begin
      shot(20);
      edges(k);
      en = 1'b1;
      edges_until(PWR, 12, n);
      expect_int($sformatf("edges to pwr_on after %0d cycles of en low", k), n,
                 k >= 6 ? 1 : 7 - k);
      edges(20);
      settle();
    end
    end_case();

    // range follows range_b only at power-up
    begin_case("range_between_shots");
    mac.configure(13.0, 13.0, -1.0);
    range_b = 1'b1;
    shot(20);
    edges(10);
    range_b = 1'b0;
    edges(5);
    range_b = 1'b1;
    edges(3);
    en = 1'b1;
    edges(1);
    range_b = 1'b0;
    edges(5);
    range_b = 1'b1;
    edges(20);
    settle();
    range_b = 1'b0;
    shot(20);
    settle();
    // kept over the retry
    mac.configure(-1.0, 13.0, -1.0);
    range_b = 1'b1;
    en = 1'b1;
    edges(2);
    range_b = 1'b0;
    edges(40);
    settle();
    end_case();

    // reset in mid-shot, en held high: hold-off, then a new shot
    begin_case("reset_mid_shot");
    mac.configure(13.0, 13.0, -1.0);
    en = 1'b1;
    edges(12);
    #0.8 rst_n = 1'b0;
    edges(2);
    #1.2 rst_n = 1'b1;
    edges_until(PWR, 12, n);
    expect_int("edges from rst_n release to pwr_on, en high", n, HOLD_EDGES + 1);
    edges(20);
    settle();
    // during the retry's off time, and in fault
    mac.configure(-1.0, -1.0, -1.0);
    en = 1'b1;
    edges(20);
    #0.8 rst_n = 1'b0;
    edges(1);
    #1.2 rst_n = 1'b1;
    edges(50);
    #0.8 rst_n = 1'b0;
    edges(1);
    #1.2 rst_n = 1'b1;
    edges(30);
    settle();
    end_case();

    begin_case("release_with_en_high");
    mac.configure(13.0, 13.0, -1.0);
    #0.8 rst_n = 1'b0;
    edges(1);
    en = 1'b1;
    edges(2);
    #1.2 rst_n = 1'b1;
    edges_until(PWR, 12, n);
    expect_int("edges from rst_n release to pwr_on", n, HOLD_EDGES + 1);
    edges(20);
    settle();
    end_case();

    // en falls during the retry's off time, at the miss, and in fault
    begin_case("en_falls_in_retry");
    mac.configure(-1.0, -1.0, -1.0);
    for (k = 15; k <= 24; k++) begin
      shot(k);
      edges(3);
      en = 1'b1;
      edges(8);
      settle();
    end
    end_case();

    // gated clock: only the clk input toggles while idle
    begin_case("clock_gated_idle");
    m = gclk_edges;
    edges(50);
    expect_int("gclk edges in 50 idle cycles", gclk_edges - m, 0);
    mac.configure(13.0, 13.0, -1.0);
    shot(10);
    settle();
    m = gclk_edges;
    edges(50);
    expect_int("gclk edges in 50 idle cycles after a shot", gclk_edges - m, 0);
    end_case();

    // random shots, fixed seed
    begin_case("random_seed_1");
    seed = 1;
    for (k = 0; k < 300; k++) begin
      n    = $unsigned($random(seed)) % 100;
      d1   = n < 10 ? -1.0 : 6.0 + ($unsigned($random(seed)) % 700) / 10.0;
      d2   = n < 20 ? -1.0 : 6.0 + ($unsigned($random(seed)) % 700) / 10.0;
      hold = n > 85 ? 1.0 + ($unsigned($random(seed)) % 400) / 10.0 : -1.0;
      mac.configure(d1, d2, hold);
      range_b = $random(seed);
      en = 1'b1;
      edges(1 + $unsigned($random(seed)) % 60);
      range_b = $random(seed);
      if ($unsigned($random(seed)) % 20 == 0) begin
        #(0.5 + ($unsigned($random(seed)) % 15) / 10.0) rst_n = 1'b0;
        edges(1 + $unsigned($random(seed)) % 3);
        #1.2 rst_n = 1'b1;
        edges(1 + $unsigned($random(seed)) % 20);
      end
      en = 1'b0;
      edges(1 + $unsigned($random(seed)) % 10);
    end
    settle();
    end_case();

    checking = 1'b0;
    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("gclk_idle_edges = %0d", gclk_idle_edges);
    if (misses != "") $display("listed misses:%s", misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
