// Band search testbench

`timescale 1ns / 1ps

module tb_band_search;

  localparam real REF_PERIOD_NS   = 40.0;
  localparam real RELEASE_NS      = 7.0;
  localparam int  SYNC_EDGES      = 3;
  localparam int  START_EDGES     = 6;
  localparam int  PREWAIT_MIN     = 100;
  localparam int  REPLY_LIMIT     = 16;
  localparam int  END_LIMIT       = 1000;
  localparam int  WATCHDOG_CYCLES = 2000000;
  localparam int  UNKNOWNS_SHOWN  = 20;

  localparam logic [3:0] BAND_START = 4'b1000;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       en = 1'b0;
  logic [5:0] target = 6'd40;
  logic       band_ovr = 1'b0;
  logic [3:0] band_set = 4'b0000;
  logic       div_out;
  logic [3:0] band;
  logic       cal_busy, cal_done, cal_fail;

  athring_band_search dut (.*);

  always #(REF_PERIOD_NS / 2) clk_ref = ~clk_ref;

  // Divider, or an unknown level for the reset test
  logic divider_run = 1'b0;
  logic divider_unknown = 1'b0;
  real  divider_start_ns = 0.0;
  logic vco_div_out;

  vco_model vco (.run(divider_run), .band, .start_ns(divider_start_ns), .div_out(vco_div_out));

  assign div_out = divider_unknown ? 1'bx : vco_div_out;

  // Log the trials of the running search
  search_probe probe (
      .clk_ref,
      .restart(dut.state == dut.PREWAIT && dut.timer == 0),
      .gate(dut.gate),
      .band,
      .count_taken(dut.state == dut.COLLECT && dut.ack_sync[1]),
      .count(dut.count_held)
  );

  // Count reference edges, and edges of the two gated clocks
  int cycle = 0;
  int ref_clock_edges = 0;
  int count_clock_edges = 0;

  always @(posedge clk_ref) cycle++;
  always @(posedge dut.ref_clock) ref_clock_edges++;
  always @(posedge dut.div_clock) count_clock_edges++;

  // Checks
  int checks = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failed++;
      $display("FAIL %t: %s (band %b busy %b done %b fail %b)", $realtime, what, band, cal_busy, cal_done,
               cal_fail);
    end
  endtask

  // Count unknown outputs on every reference edge once reset has been asserted.
  // Each output is tested alone, because Icarus misjudges $isunknown on a concatenation.
  bit watching = 1'b0;
  int unknowns = 0;

  task automatic count_unknowns();
    int found;
    found = int'($isunknown(band)) + int'($isunknown(cal_busy)) + int'($isunknown(cal_done))
          + int'($isunknown(cal_fail));
    if (found && unknowns < UNKNOWNS_SHOWN)
      $display("UNKNOWN %t: band %b busy %b done %b fail %b", $realtime, band, cal_busy, cal_done, cal_fail);
    unknowns += found;
  endtask

  always @(posedge clk_ref or negedge clk_ref)
    if (watching) count_unknowns();

  // Hold the first count of every search to the initial wait
  int busy_rise = 0;
  bit first_pending = 1'b0;

  always @(posedge cal_busy) begin
    busy_rise = cycle;
    first_pending = 1'b1;
  end

  int first_count = 0;

  always @(posedge dut.gate)
    if (first_pending) begin
      first_pending = 1'b0;
      first_count = cycle - busy_rise;
      check(cycle - busy_rise >= PREWAIT_MIN,
            $sformatf("first count %0d reference cycles after CAL_BUSY rose", cycle - busy_rise));
      check(band == BAND_START, "first count not in band 1000");
    end

  // Stop a run that hangs
  initial begin
    #(REF_PERIOD_NS * WATCHDOG_CYCLES);
    $fatal(1, "watchdog: no end after %0d reference cycles", WATCHDOG_CYCLES);
  end

  // Waits

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk_ref);
    #1;
  endtask

  // Wait for the gate to open or close, within a number of reference edges
  task automatic wait_gate(input logic level, input int limit, output bit seen);
    int   from;
    logic last;
    from = cycle;
    last = dut.gate;
    seen = 1'b0;
    while (!seen && cycle - from < limit) begin
      @(posedge clk_ref);
      #1;
      seen = dut.gate === level && last !== level;
      last = dut.gate;
    end
  endtask

  task automatic wait_gates(input int count, input string what);
    bit seen;
    for (int k = 0; k < count; k++) begin
      wait_gate(1'b1, END_LIMIT, seen);
      if (!seen) begin
        check(1'b0, $sformatf("%s: count window %0d never opened", what, k + 1));
        return;
      end
    end
  endtask

  // Wait for CAL_DONE or CAL_FAIL to rise, giving the reference edges since an event
  task automatic wait_end(input int from, output int waited);
    logic done_last, fail_last;
    done_last = cal_done;
    fail_last = cal_fail;
    forever begin
      @(posedge clk_ref);
      #1;
      if ((cal_done && !done_last) || (cal_fail && !fail_last) || cycle - from >= END_LIMIT) break;
      done_last = cal_done;
      fail_last = cal_fail;
    end
    waited = cycle - from;
  endtask

  // Wait for CAL_FAIL after the gate closes
  task automatic wait_fail(input string what);
    bit seen;
    int closed;
    wait_gate(1'b0, END_LIMIT, seen);
    closed = cycle;
    check(seen, $sformatf("%s: count window never closed", what));
    while (!cal_fail && cycle - closed < 2 * REPLY_LIMIT) wait_cycles(1);
    check(cal_fail && cycle - closed <= REPLY_LIMIT,
          $sformatf("%s: CAL_FAIL %0d reference cycles after the gate closed", what, cycle - closed));
    $display("note: %s, CAL_FAIL %0d reference cycles after the gate closed", what, cycle - closed);
    check(band == BAND_START && !cal_busy && !cal_done, $sformatf("%s: failed search left band 1000", what));
  endtask

  // Print a finished search for the driver to judge
  task automatic report(input string name, input string targets, input string cause, input int waited);
    $display("result case=%s targets=%s event=%s wait=%0d done=%0b fail=%0b busy=%0b band=%0d taken=%0d trials=%s counts=%s",
             name, targets, cause, waited, cal_done, cal_fail, cal_busy, band, dut.target_taken,
             probe.bands_text(), probe.counts_text());
  endtask

  // Hold everything in reset, start the divider at a phase from a reference
  // edge, and release reset part-way into that cycle
  task automatic start_from_reset(input int value, input real phase_ns, input bit enable, output int from);
    rst_n = 1'b0;
    pd = 1'b0;
    divider_run = 1'b0;
    divider_unknown = 1'b0;
    en = enable;
    band_ovr = 1'b0;
    target = value;
    repeat (4) @(posedge clk_ref);
    divider_start_ns = phase_ns;
    divider_run = 1'b1;
    #(RELEASE_NS);
    rst_n = 1'b1;
    from = cycle;
  endtask

  // Restart a stopped divider
  task automatic restart_divider(input real phase_ns);
    divider_run = 1'b0;
    #1;
    divider_start_ns = phase_ns;
    divider_run = 1'b1;
  endtask

  // Searches from reset, one a line of the plan: target and divider phase in ns
  task automatic sweep(input string plan);
    int  file, value, from, waited;
    real phase_ns;

    file = $fopen(plan, "r");
    if (file == 0) $fatal(1, "can't open %s", plan);
    while ($fscanf(file, "%d %f\n", value, phase_ns) == 2) begin
      start_from_reset(value, phase_ns, 1'b1, from);
      wait_end(from, waited);
      report("sweep", $sformatf("%0d", value), "reset", waited);
    end
    $fclose(file);
  endtask

  // Event sequences

  task automatic reset_release();
    int from, waited;
    $display("sequence: RST_N released with EN high");
    start_from_reset(44, 0.0, 1'b1, from);
    wait_cycles(START_EDGES);
    check(cal_busy && band == BAND_START && !cal_done && !cal_fail, "no search after reset release");
    wait_end(from, waited);
    report("reset_release", "44", "reset", waited);
    $display("note: first count %0d reference cycles after CAL_BUSY rose", first_count);
  endtask

  task automatic en_low_in_count();
    int from, moved;
    $display("sequence: EN low in a count window");
    start_from_reset(40, 0.0, 1'b1, from);
    wait_gates(2, "EN low");
    wait_cycles(10);
    check(dut.gate, "EN low: not inside a count window");
    #5 en = 1'b0;
    wait_cycles(SYNC_EDGES);
    check(band == BAND_START && !cal_busy && !cal_done, "EN low did not abort the search");
    moved = 0;
    repeat (400) begin
      wait_cycles(1);
      if (band != BAND_START || cal_busy || cal_done) moved++;
    end
    check(moved == 0, $sformatf("search went on with EN low for %0d cycles", moved));
  endtask

  task automatic en_after_release();
    int from, waited;
    $display("sequence: EN raised after reset release");
    start_from_reset(46, 17.0, 1'b0, from);
    wait_cycles(30);
    check(!cal_busy && !cal_done && band == BAND_START, "search started with EN low");
    #5 en = 1'b1;
    from = cycle;
    wait_cycles(SYNC_EDGES);
    check(cal_busy && band == BAND_START, "EN rising did not start a search");
    wait_end(from, waited);
    report("en_after_release", "46", "en", waited);
  endtask

  task automatic divider_still();
    int from, waited;
    $display("sequence: DIV_OUT held still from the start");
    start_from_reset(40, 0.0, 1'b1, from);
    divider_run = 1'b0;
    wait_gates(1, "DIV_OUT still");
    wait_fail("DIV_OUT still");

    // Keep CAL_FAIL until the next start
    wait_cycles(20);
    #5 en = 1'b0;
    wait_cycles(20);
    check(cal_fail, "CAL_FAIL cleared before the next start");
    restart_divider(3.0);
    #5 en = 1'b1;
    from = cycle;
    wait_cycles(SYNC_EDGES);
    check(cal_busy && !cal_fail, "next start did not clear CAL_FAIL");
    wait_end(from, waited);
    report("after_fail", "40", "en", waited);

    $display("sequence: DIV_OUT held still in the third count window");
    start_from_reset(48, 17.0, 1'b1, from);
    wait_gates(3, "DIV_OUT stopped");
    wait_cycles(10);
    divider_run = 1'b0;
    wait_fail("DIV_OUT stopped");
    restart_divider(0.0);
  endtask

  task automatic override();
    int from, waited;
    $display("sequence: BAND_OVR toggled in a search");
    start_from_reset(44, 0.0, 1'b1, from);
    wait_gates(2, "BAND_OVR");
    wait_cycles(5);
    #5;
    band_set = 4'b0101;
    band_ovr = 1'b1;
    wait_cycles(SYNC_EDGES);
    check(band == 4'b0101 && !cal_busy && !cal_done, "BAND_OVR did not apply BAND_SET");
    #5 band_set = 4'b1110;
    wait_cycles(1);
    check(band == 4'b1110, "BAND_OVR did not follow BAND_SET");
    wait_cycles(50);
    check(band == 4'b1110 && !cal_busy && !cal_done, "search went on under BAND_OVR");
    #5 band_ovr = 1'b0;
    from = cycle;
    wait_cycles(SYNC_EDGES);
    check(cal_busy && band == BAND_START, "BAND_OVR falling did not start a search from 1000");
    wait_end(from, waited);
    report("override", "44", "ovr", waited);

    $display("sequence: BAND_OVR with EN low");
    #5 en = 1'b0;
    wait_cycles(SYNC_EDGES);
    #5;
    band_set = 4'b0011;
    band_ovr = 1'b1;
    wait_cycles(SYNC_EDGES);
    check(band == 4'b0011 && !cal_busy, "BAND_OVR ignored with EN low");
    #5 band_ovr = 1'b0;
    wait_cycles(SYNC_EDGES);
    check(band == BAND_START && !cal_busy, "BAND_OVR falling with EN low left band 1000");
    wait_cycles(30);
    check(!cal_busy && !cal_done, "BAND_OVR falling with EN low started a search");
  endtask

  // 34 is 100010 and 53 is 110101. Bits 1:0 change 1 ns before a sampling
  // edge, bits 3:2 on it and bits 5:4 1 ns after, so that 33 (100001) or 37
  // (100101) can be sampled once on the way.
  task automatic target_on_edge();
    int from, waited;
    $display("sequence: TARGET changed on a sampling edge in a search");
    start_from_reset(34, 0.0, 1'b1, from);
    wait_gates(1, "TARGET on an edge");
    wait_cycles(5);
    @(negedge clk_ref);
    #(REF_PERIOD_NS / 2 - 1.0);
    target[1:0] = 2'b01;
    #1 target[3:2] = 2'b01;
    #1 target[5:4] = 2'b11;
    from = cycle;
    wait_end(from, waited);
    report("target_on_edge", "34,53", "skew", waited);

    $display("sequence: TARGET held for one sample");
    wait_cycles(10);
    @(negedge clk_ref) target = 6'd38;
    @(negedge clk_ref) target = 6'd53;
    wait_cycles(20);
    check(cal_done && !cal_busy, "a single sample of TARGET started a search");

    $display("sequence: TARGET glitch between sampling edges");
    @(posedge clk_ref);
    #5 target = 6'd38;
    #10 target = 6'd53;
    wait_cycles(20);
    check(cal_done && !cal_busy, "a TARGET glitch started a search");

    $display("sequence: TARGET changed after CAL_DONE");
    #5 target = 6'd50;
    from = cycle;
    wait_cycles(SYNC_EDGES + 1);
    check(cal_busy && !cal_done && band == BAND_START, "TARGET change after CAL_DONE did not start a search");
    wait_end(from, waited);
    report("target_after_done", "50", "target", waited);

    $display("sequence: TARGET changed on a sampling edge after CAL_DONE");
    @(posedge clk_ref) target = 6'd41;
    from = cycle;
    wait_end(from, waited);
    report("target_edge_after_done", "50,41", "skew", waited);
  endtask

  task automatic reset_in_search();
    int from, waited;
    $display("sequence: RST_N asserted in a search");
    start_from_reset(42, 17.0, 1'b1, from);
    wait_gates(2, "reset in a search");
    #5 rst_n = 1'b0;
    #1 check(band == BAND_START && !cal_busy && !cal_done && !cal_fail, "reset did not clear the outputs at once");
    wait_cycles(3);
    #3 rst_n = 1'b1;
    from = cycle;
    wait_end(from, waited);
    report("reset_in_search", "42", "reset", waited);
  endtask

  // Check that a clock made no edge over a number of reference cycles
  task automatic check_stopped(input bit reference, input int count, input string what);
    int    edges;
    string name;
    name = reference ? "reference" : "counter";
    edges = reference ? ref_clock_edges : count_clock_edges;
    wait_cycles(count);
    check((reference ? ref_clock_edges : count_clock_edges) == edges, $sformatf("%s: %s clock ran", what, name));
  endtask

  task automatic check_powered_down(input string what);
    check(band == BAND_START && !cal_busy && !cal_done && !cal_fail, $sformatf("%s: outputs not at reset", what));
  endtask

  task automatic counter_clock_idle();
    int from, waited;
    $display("sequence: counter clock stopped after CAL_DONE");
    start_from_reset(45, 0.0, 1'b1, from);
    wait_end(from, waited);
    report("counter_clock_idle", "45", "reset", waited);
    wait_cycles(2 * SYNC_EDGES + 4);
    check(dut.ack === 1'b0 && dut.req === 1'b0, "handshake not idle when the counter clock stopped");
    check_stopped(1'b0, 100, "after CAL_DONE");

    $display("sequence: counter clock stopped with EN low and under BAND_OVR");
    #5 en = 1'b0;
    check_stopped(1'b0, 50, "EN low");
    #5 band_ovr = 1'b1;
    check_stopped(1'b0, 50, "BAND_OVR high");
    #5 band_ovr = 1'b0;
    en = 1'b1;

    // The request is still crossing when EN falls, so the acknowledge rises
    // after the abort and must have fallen before the counter clock stops.
    $display("sequence: EN low as a count is collected");
    start_from_reset(45, 0.0, 1'b1, from);
    wait_gates(2, "EN low in collect");
    while (dut.state != dut.COLLECT) wait_cycles(1);
    #4 en = 1'b0;
    wait_cycles(2 * SYNC_EDGES + 8);
    check(dut.ack === 1'b0 && dut.ack_sync === 2'b00, "acknowledge left high as the counter clock stopped");
    check_stopped(1'b0, 20, "EN low in collect");
    #5 en = 1'b1;
    from = cycle;
    wait_end(from, waited);
    report("en_low_in_collect", "45", "en", waited);
  endtask

  task automatic power_down();
    int from, waited;
    $display("sequence: PD high in a search");
    start_from_reset(42, 17.0, 1'b1, from);
    wait_gates(2, "PD in a search");
    wait_cycles(5);
    #5 pd = 1'b1;
    #1 check_powered_down("PD in a search");
    wait_cycles(2);
    check_stopped(1'b1, 20, "PD high");
    check_stopped(1'b0, 20, "PD high");
    check_powered_down("PD held");
    #5 pd = 1'b0;
    from = cycle;
    wait_end(from, waited);
    report("pd_in_search", "42", "pd", waited);

    // The pulse spans a falling reference edge, where the clock gate's latch closes
    $display("sequence: PD pulse shorter than a reference cycle");
    start_from_reset(44, 0.0, 1'b1, from);
    wait_gates(1, "PD pulse");
    wait_cycles(3);
    #12 pd = 1'b1;
    #1 check_powered_down("PD pulse");
    #14 pd = 1'b0;
    from = cycle;
    wait_end(from, waited);
    report("pd_pulse", "44", "pd", waited);

    $display("sequence: PD with EN low");
    #5 en = 1'b0;
    wait_cycles(SYNC_EDGES);
    #5 pd = 1'b1;
    #1 check_powered_down("PD with EN low");
    wait_cycles(10);
    #5 pd = 1'b0;
    wait_cycles(30);
    check_powered_down("PD falling with EN low");
    check_stopped(1'b0, 20, "PD falling with EN low");
    #5 en = 1'b1;
    from = cycle;
    wait_end(from, waited);
    report("pd_then_en", "44", "en", waited);

    $display("sequence: PD falling with BAND_OVR high");
    #5 pd = 1'b1;
    band_ovr = 1'b1;
    band_set = 4'b1011;
    #1 check_powered_down("PD with BAND_OVR high");
    wait_cycles(10);
    check_powered_down("PD held with BAND_OVR high");
    #5 pd = 1'b0;
    wait_cycles(START_EDGES);
    check(band == 4'b1011 && !cal_busy && !cal_done && !cal_fail, "BAND_SET not applied after PD fell");
    check_stopped(1'b0, 20, "PD falling with BAND_OVR high");
    #5 band_ovr = 1'b0;
    from = cycle;
    wait_end(from, waited);
    report("pd_then_ovr", "44", "ovr", waited);
  endtask

  // Reset test: inputs through unknown and both levels around reset
  task automatic check_reset_values(input string what);
    check(band == BAND_START && !cal_busy && !cal_done && !cal_fail, $sformatf("%s: outputs not at reset", what));
  endtask

  task automatic reset_test();
    logic levels [3] = '{1'bx, 1'b0, 1'b1};
    int   from, waited;

    $display("reset: inputs unknown, then reset asserted");
    rst_n = 1'bx;
    pd = 1'bx;
    en = 1'bx;
    target = 'x;
    band_ovr = 1'bx;
    band_set = 'x;
    divider_unknown = 1'b1;
    wait_cycles(3);
    #5 rst_n = 1'b0;
    #1 watching = 1'b1;
    count_unknowns();
    check_reset_values("reset asserted");

    $display("reset: inputs unknown, low and high in reset");
    for (int step = 0; step < 9; step++) begin
      pd = levels[(step + 2) % 3];
      en = levels[step % 3];
      band_ovr = levels[(step / 3) % 3];
      target = {6{levels[(step + 1) % 3]}};
      band_set = {4{levels[(step + 2) % 3]}};
      divider_unknown = step % 3 == 0;
      divider_run = step % 3 == 2;
      wait_cycles(2);
      check_reset_values($sformatf("reset step %0d", step));
    end

    $display("reset: released with EN high, inputs known within the synchroniser");
    @(posedge clk_ref);
    pd = 1'b0;
    en = 1'bx;
    target = 'x;
    band_ovr = 1'bx;
    divider_unknown = 1'b1;
    #(RELEASE_NS) rst_n = 1'b1;
    from = cycle;
    #5;
    en = 1'b1;
    target = 6'd44;
    band_ovr = 1'b0;
    band_set = 4'b0000;
    restart_divider(0.0);
    divider_unknown = 1'b0;
    wait_end(from, waited);
    report("reset_unknown_inputs", "44", "reset", waited);

    $display("reset: asserted in a search with inputs unknown");
    #5 target = 6'd40;
    wait_gates(1, "reset test");
    #5 rst_n = 1'b0;
    en = 1'bx;
    target = 'x;
    band_ovr = 1'bx;
    band_set = 'x;
    #1 check_reset_values("reset asserted in a search");
    wait_cycles(4);
    check_reset_values("reset held with inputs unknown");

    $display("reset: released with EN low and BAND_OVR high");
    en = 1'b0;
    target = 6'd40;
    band_ovr = 1'b1;
    band_set = 4'b0110;
    #5 rst_n = 1'b1;
    wait_cycles(START_EDGES);
    check(band == 4'b0110 && !cal_busy && !cal_done && !cal_fail, "BAND_SET not applied after reset release");
    #5 band_ovr = 1'b0;
    wait_cycles(START_EDGES);
    check(band == BAND_START && !cal_busy && !cal_done, "band 1000 not restored with EN low");
    #5 en = 1'b1;
    from = cycle;
    wait_end(from, waited);
    report("reset_then_en", "40", "en", waited);

    $display("reset: PD raised with inputs unknown, lowered with inputs known within the synchroniser");
    #5 pd = 1'b1;
    en = 1'bx;
    target = 'x;
    band_ovr = 1'bx;
    band_set = 'x;
    divider_unknown = 1'b1;
    #1 check_reset_values("PD raised");
    wait_cycles(10);
    check_reset_values("PD held with inputs unknown");
    #5 pd = 1'b0;
    from = cycle;
    #5;
    en = 1'b1;
    target = 6'd46;
    band_ovr = 1'b0;
    band_set = 4'b0000;
    restart_divider(0.0);
    divider_unknown = 1'b0;
    wait_end(from, waited);
    report("reset_after_pd", "46", "pd", waited);
  endtask

  initial begin
    string mode, table_path, plan;

    $timeformat(-9, 1, " ns", 10);
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode=");
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table=");
    vco.load(table_path);

    if (mode != "reset") #1 watching = 1'b1;

    if (mode == "sweep") begin
      if (!$value$plusargs("plan=%s", plan)) $fatal(1, "no +plan=");
      sweep(plan);
    end else if (mode == "sequences") begin
      reset_release();
      en_low_in_count();
      en_after_release();
      divider_still();
      override();
      target_on_edge();
      reset_in_search();
      counter_clock_idle();
      power_down();
    end else if (mode == "reset") begin
      reset_test();
    end else begin
      $fatal(1, "unknown mode %s", mode);
    end

    $display("summary checks=%0d failed=%0d unknowns=%0d", checks, failed, unknowns);
    $finish;
  end

endmodule
