// Behavioural view testbench

`timescale 1ns / 1ps

module tb_behavioural;

  localparam real REF_PERIOD_NS   = 40.0;
  localparam real RELEASE_NS      = 7.0;
  localparam int  TARGET_VALUE    = 48;
  localparam int  END_LIMIT       = 1000;
  localparam int  WATCHDOG_CYCLES = 10000;
  localparam int  DIVIDE          = 16;
  localparam int  MEASURED        = 64;
  localparam real FREQ_TOLERANCE  = 1.0e-3;
  localparam real SETTLE_NS       = 3200.0;
  localparam real STARTUP_NS      = 20.0;
  localparam real POWER_DOWN_NS   = 2000.0;

  real        ibias = 0.0;
  real        vctrl = 0.9;
  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       en = 1'b0;
  logic [5:0] target = TARGET_VALUE;
  logic       band_ovr = 1'b0;
  logic [3:0] band_set = 4'b0000;
  logic       clk_out, div_out;
  logic [3:0] band;
  logic       cal_busy, cal_done, cal_fail;

  athring dut (
      .IBIAS   (ibias),
      .VCTRL   (vctrl),
      .PD      (pd),
      .EN      (en),
      .RST_N   (rst_n),
      .REF_CLK (ref_clk),
      .TARGET  (target),
      .BAND_OVR(band_ovr),
      .BAND_SET(band_set),
      .CLK_OUT (clk_out),
      .DIV_OUT (div_out),
      .BAND    (band),
      .CAL_BUSY(cal_busy),
      .CAL_DONE(cal_done),
      .CAL_FAIL(cal_fail)
  );

  always #(REF_PERIOD_NS / 2) ref_clk = ~ref_clk;

  search_probe probe (
      .clk_ref(ref_clk),
      .restart(dut.search.state == dut.search.PREWAIT && dut.search.timer == 0),
      .gate(dut.search.gate),
      .band,
      .count_taken(dut.search.state == dut.search.COLLECT && dut.search.ack_sync[1]),
      .count(dut.search.count_held)
  );

  // Count reference edges and output clock edges
  int cycle = 0;
  int clock_edges = 0;
  int divided_edges = 0;

  always @(posedge ref_clk) cycle++;
  always @(posedge clk_out) clock_edges++;
  always @(posedge div_out) divided_edges++;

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

  // Count unknown outputs once reset has been released
  int unknowns = 0;

  always @(posedge ref_clk)
    if (rst_n)
      unknowns += int'($isunknown(band)) + int'($isunknown(cal_busy)) + int'($isunknown(cal_done))
                + int'($isunknown(cal_fail)) + int'($isunknown(clk_out)) + int'($isunknown(div_out));

  // Stop a run that hangs
  initial begin
    #(REF_PERIOD_NS * WATCHDOG_CYCLES);
    $fatal(1, "watchdog: no end after %0d reference cycles", WATCHDOG_CYCLES);
  end

  // Measure CLK_OUT over a number of periods, in GHz
  task automatic clock_ghz(output real f_ghz);
    real start_ns;
    @(posedge clk_out);
    start_ns = $realtime;
    repeat (MEASURED) @(posedge clk_out);
    f_ghz = MEASURED / ($realtime - start_ns);
  endtask

  // Count CLK_OUT edges in one DIV_OUT period
  task automatic divide_ratio(output int ratio);
    int first;
    @(posedge div_out);
    first = clock_edges;
    @(posedge div_out);
    ratio = clock_edges - first;
  endtask

  initial begin
    int         from, waited, ratio, edges_before, divided_before;
    logic [3:0] band_before;
    real        f_ghz, f_high_ghz, expected_ghz, fall_ns, wake_ns;

    $timeformat(-9, 2, " ns", 10);

    // List the grid at 0.9 V for the driver
    #1;
    for (int code = 0; code < 16; code++)
      $display("grid band=%0d f_ghz=%.6f", code, dut.band_ghz(code[3:0], 0.9));

    // Power up and calibrate from reset
    $display("calibrate to target %0d at 0.9 V", TARGET_VALUE);
    ibias = 20.0e-6;
    en = 1'b1;
    repeat (3) @(posedge ref_clk);
    #(RELEASE_NS) rst_n = 1'b1;
    from = cycle;
    // Look 1 ns after each edge, once the edge's own updates have landed
    while (cal_done !== 1'b1 && cal_fail !== 1'b1 && cycle - from < END_LIMIT) begin
      @(posedge ref_clk);
      #1;
    end
    waited = cycle - from;
    $display("result case=behavioural targets=%0d event=reset wait=%0d done=%0b fail=%0b busy=%0b band=%0d taken=%0d trials=%s counts=%s",
             TARGET_VALUE, waited, cal_done, cal_fail, cal_busy, band, dut.search.target_taken,
             probe.bands_text(), probe.counts_text());
    check(cal_done && !cal_fail, "calibration did not finish");

    // Check the output clock against the grid and the divider
    expected_ghz = dut.band_ghz(band, 0.9);
    clock_ghz(f_ghz);
    check(f_ghz > expected_ghz * (1 - FREQ_TOLERANCE) && f_ghz < expected_ghz * (1 + FREQ_TOLERANCE),
          $sformatf("CLK_OUT at %.4f GHz, grid %.4f GHz", f_ghz, expected_ghz));
    divide_ratio(ratio);
    check(ratio == DIVIDE, $sformatf("DIV_OUT period holds %0d CLK_OUT periods", ratio));
    $display("band %0d: CLK_OUT %.4f GHz, %0d CLK_OUT periods per DIV_OUT period", band, f_ghz, ratio);

    // Raise the control voltage
    vctrl = 1.1;
    clock_ghz(f_high_ghz);
    check(f_high_ghz > f_ghz, $sformatf("CLK_OUT fell from %.4f to %.4f GHz as VCTRL rose", f_ghz, f_high_ghz));
    $display("VCTRL 1.1 V: CLK_OUT %.4f GHz", f_high_ghz);

    // Power down, then power up with EN high
    $display("PD high for %.0f ns, then low", POWER_DOWN_NS);
    vctrl = 0.9;
    band_before = band;
    #3 pd = 1'b1;
    #10;
    check(band == 4'b1000 && !cal_busy && !cal_done && !cal_fail, "outputs not at reset under PD");
    check(clk_out == 1'b0 && div_out == 1'b0, "CLK_OUT or DIV_OUT not low under PD");
    edges_before = clock_edges;
    divided_before = divided_edges;
    #(POWER_DOWN_NS);
    check(clock_edges == edges_before && divided_edges == divided_before, "ring running under PD");
    pd = 1'b0;
    fall_ns = $realtime;
    @(posedge clk_out);
    wake_ns = $realtime - fall_ns;
    check(wake_ns >= SETTLE_NS + STARTUP_NS && wake_ns < SETTLE_NS + STARTUP_NS + 2.0,
          $sformatf("ring restarted %.1f ns after PD fell", wake_ns));
    from = cycle;
    while (cal_done !== 1'b1 && cal_fail !== 1'b1 && cycle - from < END_LIMIT) begin
      @(posedge ref_clk);
      #1;
    end
    check(cal_done && !cal_fail && band == band_before,
          $sformatf("search after PD ended in band %0d, before PD %0d", band, band_before));
    $display("PD: ring restarted %.1f ns after PD fell, band %0d after %0d more cycles", wake_ns, band,
             cycle - from);

    // Stop the ring while CLK_OUT is high
    @(posedge clk_out);
    #0.05 en = 1'b0;
    #10;
    edges_before = clock_edges;
    #200;
    check(clock_edges == edges_before, "CLK_OUT still running with EN low");
    check(clk_out === 1'b1, "CLK_OUT did not stay high after EN fell with CLK_OUT high");

    // Power down with the ring stopped high
    pd = 1'b1;
    #1;
    check(clk_out === 1'b0, "CLK_OUT not low under PD after the ring stopped high");

    $display("summary checks=%0d failed=%0d unknowns=%0d", checks, failed, unknowns);
    $finish;
  end

endmodule
