// BURL sequencer testbench
`timescale 1ns / 1ps
module burl_seq_tb;
  localparam real PERIOD_NS = 30517.578;
  localparam int BYP_EDGE = 48;
  localparam int READY_EDGE = 64;
  localparam real VREF_TOLERANCE = 0.005;
  localparam int SEQ_SEED_RANDOM_EN = 7321;
  localparam int RANDOM_CYCLES = 800;
  localparam int WATCHDOG_CYCLES = 6000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic en_core, byp, ready;
  real vdd = 3.3;
  real temp_c = 27.0;
  real vref, vref_raw, idd_na;

  int failures = 0;
  int edge_number = 0;
  int since_start = -1;
  int start_edge = -1;
  int enables = 0;
  int byp_releases = 0;
  int ready_rises = 0;
  int vref_checks = 0;
  int drops_in_bypass = 0;
  int drops_before_ready = 0;
  int drops_after_ready = 0;

  burl_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .en_core(en_core),
      .byp(byp),
      .ready(ready)
  );

  burl_model model (
      .en_core(en_core),
      .byp(byp),
      .vdd(vdd),
      .temp_c(temp_c),
      .vref(vref),
      .vref_raw(vref_raw),
      .idd_na(idd_na)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  always @(posedge clk) edge_number++;

  // log one failed check
  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f us, clock edge %0d: %s", $realtime / 1000.0, edge_number, message);
  endtask

  // model the sequencer as edges since edge 0 (-1 while idle)
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n || !en) since_start = -1;
    else since_start++;
  end

  // compare with the reference a quarter period after every edge
  always @(posedge clk) begin : compare
    logic [2:0] expected, actual;
    #(PERIOD_NS / 4.0);
    expected = {since_start >= 0, since_start >= 0 && since_start < BYP_EDGE, since_start >= READY_EDGE};
    actual = {en_core, byp, ready};
    if (actual !== expected)
      fail($sformatf("en_core byp ready read %b, the reference expects %b (sequence edge %0d)",
                     actual, expected, since_start));
  end

  // time each sequence from its own edge 0
  always @(posedge clk) begin : timing
    logic en_at_edge, reset_at_edge, was_en_core, was_byp, was_ready;
    int offset;
    en_at_edge = en;
    reset_at_edge = !rst_n;
    was_en_core = en_core;
    was_byp = byp;
    was_ready = ready;
    #1;
    offset = edge_number - start_edge;
    if (reset_at_edge) begin
      start_edge = -1;
    end else if (!en_at_edge) begin
      if (was_en_core && start_edge >= 0) begin
        if (offset < BYP_EDGE) drops_in_bypass++;
        else if (offset < READY_EDGE) drops_before_ready++;
        else drops_after_ready++;
      end
      if (en_core || byp || ready) fail("en_core, byp or ready still high at the edge after en fell");
      start_edge = -1;
    end else if (!was_en_core) begin
      enables++;
      start_edge = edge_number;
      if (!en_core || !byp || ready) fail("en_core and byp did not rise alone at edge 0");
    end else if (start_edge < 0) begin
      fail("sequence running without an observed edge 0");
    end else begin
      if (!en_core) fail($sformatf("en_core fell at sequence edge %0d with en high", offset));
      if (was_byp && !byp) begin
        byp_releases++;
        if (offset != BYP_EDGE) fail($sformatf("byp fell at sequence edge %0d, not %0d", offset, BYP_EDGE));
      end
      if (offset == BYP_EDGE && byp) fail($sformatf("byp still high at sequence edge %0d", BYP_EDGE));
      if (!was_ready && ready) begin
        ready_rises++;
        if (offset != READY_EDGE) fail($sformatf("ready rose at sequence edge %0d, not %0d", offset, READY_EDGE));
      end
      if (offset == READY_EDGE && !ready) fail($sformatf("ready still low at sequence edge %0d", READY_EDGE));
      if (was_ready && !ready) fail($sformatf("ready fell at sequence edge %0d with en high", offset));
    end
  end

  // check VREF as READY rises
  always @(posedge ready) begin : vref_at_ready
    real settled, error;
    settled = model.settled(vdd, temp_c);
    error = (vref - settled) / settled;
    vref_checks++;
    $display("burl_seq_tb: VREF %.5f V at READY against %.5f V settled (%+.4f%%) at %.1f V and %.0f C",
             vref, settled, 100.0 * error, vdd, temp_c);
    if (error > VREF_TOLERANCE || error < -VREF_TOLERANCE)
      fail($sformatf("VREF %.5f V at READY is %+.3f%% from its settled %.5f V", vref, 100.0 * error, settled));
  end

  // stop a hung run
  initial begin
    #(PERIOD_NS * WATCHDOG_CYCLES);
    $fatal(1, "burl_seq_tb: no end after %0d clock cycles", WATCHDOG_CYCLES);
  end

  // raise en and hold it through the given sequence edge
  task automatic enable_through(input int last_edge);
    @(negedge clk) en = 1'b1;
    repeat (last_edge + 1) @(posedge clk);
  endtask

  // drop en for the given number of edges
  task automatic disable_for(input int edges);
    @(negedge clk) en = 1'b0;
    repeat (edges) @(posedge clk);
  endtask

  // run one full wake at a supply and temperature
  task automatic wake_at(input real supply, input real temp);
    int checks_before;
    $display("burl_seq_tb: wake at %.1f V and %.0f C", supply, temp);
    disable_for(4);
    vdd = supply;
    temp_c = temp;
    checks_before = vref_checks;
    enable_through(READY_EDGE + 6);
    if (vref_checks != checks_before + 1)
      fail($sformatf("%0d VREF checks in the wake at %.1f V and %.0f C, expected 1",
                     vref_checks - checks_before, supply, temp));
    disable_for(4);
  endtask

  // drop en after a sequence edge, then restart and run to READY
  task automatic drop_and_restart(input int drop_edge, input int low_edges);
    int rises_before;
    if (low_edges == 1) $display("burl_seq_tb: en low after sequence edge %0d for one cycle, then a full restart", drop_edge);
    else $display("burl_seq_tb: en low after sequence edge %0d for %0d cycles, then a full restart", drop_edge, low_edges);
    enable_through(drop_edge);
    disable_for(low_edges);
    rises_before = ready_rises;
    enable_through(READY_EDGE + 4);
    if (ready_rises != rises_before + 1) fail("no READY after the restart");
    disable_for(3);
  endtask

  // assert reset after a sequence edge (-1: idle), then restart and run to READY
  task automatic reset_in(input string state, input int reset_edge);
    int rises_before;
    $display("burl_seq_tb: reset while %s", state);
    if (reset_edge < 0) disable_for(3);
    else enable_through(reset_edge);

    // Assert and release away from the clock edges, because both are asynchronous.
    #(PERIOD_NS * 0.375) rst_n = 1'b0;
    #1;
    if (en_core || byp || ready) fail($sformatf("reset while %s left en_core byp ready at %b%b%b",
                                                state, en_core, byp, ready));
    repeat (2) @(posedge clk);
    @(negedge clk) #(PERIOD_NS * 0.25) rst_n = 1'b1;

    rises_before = ready_rises;
    if (reset_edge < 0) enable_through(READY_EDGE + 4);
    else repeat (READY_EDGE + 5) @(posedge clk);
    if (ready_rises != rises_before + 1) fail($sformatf("no READY after the reset while %s", state));
    disable_for(3);
  endtask

  // drive en from a fixed seed, alternating high and low runs
  task automatic random_en(input int seed, input int cycles);
    int count, length;
    logic level;
    $display("burl_seq_tb: random en for %0d cycles from seed %0d", cycles, seed);
    count = 0;
    level = 1'b1;
    while (count < cycles) begin
      length = level ? 1 + $unsigned($random(seed)) % 100 : 1 + $unsigned($random(seed)) % 6;
      repeat (length) begin
        @(negedge clk) en = level;
        count++;
      end
      level = !level;
    end
    disable_for(3);
  endtask

  initial begin : stimulus
    int seed, enables_before, bypass_before, between_before, after_before, ready_before;
    seed = SEQ_SEED_RANDOM_EN;
    void'($value$plusargs("seq_seed_random_en=%d", seed));

    // leave reset mid-cycle
    #(PERIOD_NS * 2.75) rst_n = 1'b1;

    // wake at three supplies and temperatures
    wake_at(3.3, 27.0);
    wake_at(2.0, 0.0);
    wake_at(3.6, 70.0);
    vdd = 3.3;
    temp_c = 27.0;

    // drop en in every phase
    drop_and_restart(0, 1);
    drop_and_restart(20, 1);
    drop_and_restart(20, 5);
    drop_and_restart(47, 1);
    drop_and_restart(56, 2);
    drop_and_restart(63, 1);
    drop_and_restart(70, 1);
    drop_and_restart(90, 4);

    // reset in every state
    reset_in("idle", -1);
    reset_in("at edge 0", 0);
    reset_in("bypassed", 20);
    reset_in("between byp and ready", 56);
    reset_in("ready", 70);

    // random en against the reference
    enables_before = enables;
    bypass_before = drops_in_bypass;
    between_before = drops_before_ready;
    after_before = drops_after_ready;
    ready_before = ready_rises;
    random_en(seed, RANDOM_CYCLES);
    $display("burl_seq_tb: random en gave %0d enables, %0d READY, en dropped %0d, %0d and %0d times in bypass, before READY and after READY",
             enables - enables_before, ready_rises - ready_before, drops_in_bypass - bypass_before,
             drops_before_ready - between_before, drops_after_ready - after_before);
    if (ready_rises == ready_before || drops_in_bypass == bypass_before ||
        drops_before_ready == between_before || drops_after_ready == after_before)
      fail($sformatf("random en from seed %0d missed a phase; choose another seed", seed));

    // check that the monitors saw every sequence
    if (byp_releases < 20 || ready_rises < 16 || vref_checks != ready_rises)
      fail($sformatf("monitors saw %0d byp releases, %0d READY and %0d VREF checks",
                     byp_releases, ready_rises, vref_checks));

    $display("burl_seq_tb: %0d clock edges, %0d enables, %0d READY", edge_number, enables, ready_rises);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
