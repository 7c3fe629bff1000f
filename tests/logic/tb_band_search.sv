// Band search testbench

`timescale 1ns / 1ps

module tb_band_search;

  localparam real REF_PERIOD_NS = 40.0;
  localparam int  CYCLE_LIMIT   = 355;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       div_out = 1'b0;
  logic [5:0] target = 6'd40;
  logic       band_ovr = 1'b0;
  logic [3:0] band_set = 4'b0000;
  logic [3:0] band;
  logic       cal_busy, cal_done, cal_fail;

  int failures = 0;
  int reset_unknowns = 0;
  int cycles_max = 0;
  int exact_picks = 0;
  bit sweeping = 1'b0;

  athring_band_search dut (.*);

  always #(REF_PERIOD_NS / 2) clk_ref = ~clk_ref;

  // Model the VCO and prescaler
  bit vco_running = 1'b1;

  real vco_base = 0.7e9;

  function automatic real band_freq(input logic [3:0] code);
    return vco_base + 76.0e6 * code;
  endfunction

  initial begin
    #($urandom_range(1000, 0) / 100.0);
    forever begin
      if (vco_running) begin
        #(8.0e9 / band_freq(band)) div_out = ~div_out;
      end else begin
        #1 div_out = 1'b0;
      end
    end
  end

  // Count reference cycles
  int cycle = 0;
  always @(posedge clk_ref) cycle++;

  task automatic wait_cycles(input int n);
    repeat (n) @(posedge clk_ref);
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s (band %b busy %b done %b fail %b)",
               $time, what, band, cal_busy, cal_done, cal_fail);
    end
  endtask

  // Watch for unknown outputs once reset has been asserted
  bit watching = 1'b0;

  // Gather the outputs first, since Icarus misjudges $isunknown on a concatenation
  logic [6:0] outputs;
  assign outputs = {band, cal_busy, cal_done, cal_fail};

  always @(posedge clk_ref or negedge clk_ref)
    if (watching && $isunknown(outputs)) begin
      reset_unknowns++;
      $display("FAIL %0t: unknown output %b %b %b %b", $time, band, cal_busy, cal_done, cal_fail);
    end

  // Watch every search for its timing rules
  int  busy_start, first_change, trials, gate_open, band_change;
  bit  in_search = 1'b0;

  always @(posedge clk_ref) begin
    #1;
    if (cal_busy && in_search && dut.state == dut.PREWAIT && dut.timer == 0) begin
      busy_start   = cycle;
      first_change = -1;
      trials       = 0;
      band_change  = cycle;
    end else if (cal_busy && !in_search) begin
      in_search    = 1'b1;
      busy_start   = cycle;
      first_change = -1;
      trials       = 0;
      band_change  = cycle;
      check(band == 4'b1000, "search does not start from 1000");
    end else if (!cal_busy && in_search) begin
      in_search = 1'b0;
      if (cal_done) begin
        if (cycle - busy_start > cycles_max) cycles_max = cycle - busy_start;
        check(cycle - busy_start <= CYCLE_LIMIT, $sformatf("search took %0d cycles", cycle - busy_start));
        check(trials <= 6, $sformatf("search took %0d trials", trials));
      end
    end
  end

  always @(band)
    if (in_search) begin
      band_change = cycle;
      if (first_change < 0) begin
        first_change = cycle;
        check(cycle - busy_start >= 100 + 4 + 32, $sformatf("band moved %0d cycles into the search", cycle - busy_start));
      end
    end

  always @(posedge dut.gate) begin
    gate_open = cycle;
    trials++;
    check(cycle - band_change >= 4, "gate opened before the band settled");
  end

  always @(negedge dut.gate)
    if (dut.req) check(cycle - gate_open == 32, $sformatf("gate open for %0d cycles", cycle - gate_open));

  // Wait for a search to end
  task automatic wait_search(output int taken);
    int start = cycle;
    while (!cal_busy && cycle - start < 10) @(posedge clk_ref);
    while (cal_busy && cycle - start < 1000) @(posedge clk_ref);
    taken = cycle - start;
    #1;
  endtask

  // Run one target and judge the band against the nearest
  task automatic run_target(input logic [5:0] value);
    real ft, err, best_err;
    int  best, taken, low_distance, high_distance;

    target = value;
    wait_search(taken);
    ft = value * 25.0e6;
    best = 0;
    best_err = 1.0e12;
    for (int code = 0; code < 16; code++) begin
      err = (band_freq(code) > ft) ? band_freq(code) - ft : ft - band_freq(code);
      if (err < best_err) begin
        best_err = err;
        best = code;
      end
    end
    err = (band_freq(band) > ft) ? band_freq(band) - ft : ft - band_freq(band);
    if (sweeping && band == best) exact_picks++;
    $display("target %0d (%.3f GHz): band %0d at %.3f GHz, nearest %0d, %0d cycles, counts %0d and %0d against %0d",
             value, ft / 1.0e9, band, band_freq(band) / 1.0e9, best, taken,
             dut.low_count, dut.high_count, dut.count_target);
    check(cal_done && !cal_fail && !cal_busy, "search did not finish");
    // Accept the other bracket band only when its distance is within two counts (25 MHz) of the
    // nearest, because each of the two compared counts can be one off.
    check(band == best || err - best_err <= 25.0e6, $sformatf("band %0d is not the nearest (%0d)", band, best));

    // Check the pick against the two bracket counts, lower band on a tie
    low_distance  = dut.low_count - 2 * value;
    high_distance = dut.high_count - 2 * value;
    if (low_distance < 0) low_distance = -low_distance;
    if (high_distance < 0) high_distance = -high_distance;
    if (dut.high_valid && high_distance < low_distance)
      check(band == dut.result + 1, "upper bracket band not taken");
    else
      check(band == dut.result, "lower bracket band not taken");
  endtask

  initial begin
    int taken;

    $timeformat(-9, 0, " ns", 0);

    // Check outputs while reset is held
    // Start with rst_n low and no edge on it, as d_cosim does
    $display("reset");
    #1 watching = 1'b1;
    check(band == 4'b1000 && !cal_busy && !cal_done && !cal_fail, "outputs not reset");
    wait_cycles(5);
    check(band == 4'b1000 && !cal_busy && !cal_done && !cal_fail, "outputs moved in reset");

    // Start on reset release with en high
    $display("reset release with en high");
    en = 1'b1;
    target = 6'd44;
    wait_cycles(3);
    #7 rst_n = 1'b1;
    wait_cycles(8);
    check(cal_busy && band == 4'b1000 && !cal_done, "no search after reset release");
    wait_search(taken);
    check(cal_done && !cal_fail, "first search did not finish");
    $display("first search done in %0d cycles, band %0d", taken, band);

    // Sweep every target
    $display("targets 34 to 54");
    sweeping = 1'b1;
    for (int value = 34; value <= 54; value++) begin
      run_target(value[5:0]);
      wait_cycles(3);
    end
    sweeping = 1'b0;

    // Reach both ends of the band range
    $display("targets beyond the bands");
    vco_base = 0.3e9;
    run_target(6'd63);
    check(band == 4'b1111, "target above band 15 did not give band 15");
    vco_base = 0.7e9;
    run_target(6'd20);
    check(band == 4'b0000, "target below band 0 did not give band 0");

    // Run the divider near its fastest
    $display("fast divider");
    vco_base = 1.5e9;
    run_target(6'd63);
    vco_base = 0.7e9;

    // Drop en during a search
    $display("en falling");
    target = 6'd40;
    wait_cycles(120);
    check(cal_busy, "target change did not start a search");
    en = 1'b0;
    wait_cycles(4);
    check(band == 4'b1000 && !cal_busy && !cal_done, "en falling did not abort");
    wait_cycles(20);
    check(band == 4'b1000 && !cal_busy && !cal_done, "search went on with en low");

    // Raise en
    $display("en rising");
    en = 1'b1;
    wait_cycles(4);
    check(cal_busy && band == 4'b1000, "en rising did not start a search");
    run_target(6'd40);

    // Override during a search
    $display("band_ovr rising");
    en = 1'b0;
    wait_cycles(4);
    en = 1'b1;
    wait_cycles(200);
    band_set = 4'b0101;
    band_ovr = 1'b1;
    wait_cycles(4);
    check(band == 4'b0101 && !cal_busy && !cal_done, "override did not apply band_set");
    band_set = 4'b1110;
    wait_cycles(4);
    check(band == 4'b1110, "override did not follow band_set");

    // Release the override
    $display("band_ovr falling");
    band_ovr = 1'b0;
    wait_cycles(4);
    check(cal_busy && band == 4'b1000, "override release did not start a search");
    run_target(6'd40);

    // Change the target during a search
    $display("target change during a search");
    target = 6'd50;
    wait_cycles(150);
    check(cal_busy, "no search after target change");
    run_target(6'd36);

    // Ignore a target glitch shorter than a reference cycle
    $display("target glitch");
    wait_cycles(5);
    target = 6'd52;
    #10 target = 6'd36;
    wait_cycles(10);
    check(cal_done && !cal_busy, "target glitch started a search");

    // Change the target after a search
    $display("target change after a search");
    run_target(6'd48);

    // Stop the divider
    $display("no divider clock");
    vco_running = 1'b0;
    target = 6'd42;
    wait_cycles(6);
    check(cal_busy && !cal_fail, "no search for the stopped divider");
    wait_cycles(100 + 4 + 32 + 16 + 4);
    check(cal_fail && !cal_busy && !cal_done && band == 4'b1000, "missing count did not fail");
    en = 1'b0;
    wait_cycles(10);
    check(cal_fail, "cal_fail cleared before the next start");
    vco_running = 1'b1;
    en = 1'b1;
    wait_cycles(4);
    check(cal_busy && !cal_fail, "next start did not clear cal_fail");
    run_target(6'd42);

    // Override while disabled
    $display("band_ovr with en low");
    en = 1'b0;
    band_set = 4'b0011;
    band_ovr = 1'b1;
    wait_cycles(4);
    check(band == 4'b0011 && !cal_busy, "override ignored with en low");
    band_ovr = 1'b0;
    wait_cycles(4);
    check(band == 4'b1000 && !cal_busy, "override release with en low started a search");

    // Assert reset during a search
    $display("reset during a search");
    en = 1'b1;
    wait_cycles(150);
    #5 rst_n = 1'b0;
    #1 check(band == 4'b1000 && !cal_busy && !cal_done && !cal_fail, "reset did not clear outputs at once");
    wait_cycles(3);
    #3 rst_n = 1'b1;
    run_target(6'd42);

    $display("targets_nearest = %0d", exact_picks);
    $display("cycles_max = %0d", cycles_max);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
