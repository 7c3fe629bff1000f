// Band search activity for the power bench

`timescale 1ns / 1ps

module tb_power;

  localparam real REF_PERIOD_NS = 40.0;
  localparam real DIV_PERIOD_NS = 40.0 / 3.0;
  localparam real RELEASE_NS    = 7.0;
  localparam int  TARGET_VALUE  = 48;
  localparam int  END_LIMIT     = 1000;
  localparam int  IDLE_CYCLES   = 10;
  localparam int  PD_CYCLES     = 4;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       en = 1'b1;
  logic       div_out = 1'b0;
  logic [5:0] target = TARGET_VALUE;
  logic       band_ovr = 1'b0;
  logic [3:0] band_set = 4'b0000;
  logic [3:0] band;
  logic       cal_busy, cal_done, cal_fail;

  athring_band_search dut (.*);

  // REF_CLK at 25 MHz, and DIV_OUT at 75 MHz (1.2 GHz / 16) a quarter period later
  always #(REF_PERIOD_NS / 2) clk_ref = ~clk_ref;

  initial begin
    #(DIV_PERIOD_NS / 4);
    forever #(DIV_PERIOD_NS / 2) div_out = ~div_out;
  end

  // Reach CAL_DONE through a search, wait for the counter clock to stop,
  // then record the given number of whole reference periods, under PD if asked
  initial begin
    string path;
    int    cycles, waited;
    bit    power_down;

    if (!$value$plusargs("vcd=%s", path)) $fatal(1, "no +vcd=");
    if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) $fatal(1, "no +cycles=");
    power_down = $test$plusargs("pd");

    repeat (3) @(posedge clk_ref);
    #(RELEASE_NS) rst_n = 1'b1;
    waited = 0;
    while (cal_done !== 1'b1 && cal_fail !== 1'b1 && waited < END_LIMIT) begin
      @(posedge clk_ref);
      waited++;
    end
    $display("search ended after %0d reference cycles: CAL_DONE %b CAL_FAIL %b CAL_BUSY %b band %0d", waited,
             cal_done, cal_fail, cal_busy, band);
    if (cal_done !== 1'b1 || cal_fail !== 1'b0 || cal_busy !== 1'b0) $fatal(1, "the search did not end in CAL_DONE");

    if (power_down) begin
      #5 pd = 1'b1;
      div_out = 1'b0;
      force div_out = 1'b0;
      repeat (PD_CYCLES) @(posedge clk_ref);
      #1;
      if (cal_done !== 1'b0 || cal_fail !== 1'b0 || cal_busy !== 1'b0)
        $fatal(1, "CAL_DONE, CAL_FAIL or CAL_BUSY high under PD");
    end else begin
      repeat (IDLE_CYCLES) @(posedge clk_ref);
    end

    // Start on a reference edge, so that the record holds whole periods of both clocks
    @(posedge clk_ref);
    $dumpfile(path);
    $dumpvars(0, dut);
    repeat (cycles) @(posedge clk_ref);
    $display("recorded %0d reference periods from %.1f ns to %.1f ns, PD %b", cycles,
             $realtime - cycles * REF_PERIOD_NS, $realtime, pd);
    #1 $finish;
  end

endmodule
