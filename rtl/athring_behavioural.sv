// athring behavioural view

`timescale 1ns / 1fs

module athring (
    input  real        IBIAS,
    input  real        VCTRL,
    input  logic       PD,
    input  logic       EN,
    input  logic       RST_N,
    input  logic       REF_CLK,
    input  logic [5:0] TARGET,
    input  logic       BAND_OVR,
    input  logic [3:0] BAND_SET,
    output logic       CLK_OUT,
    output logic       DIV_OUT,
    output logic [3:0] BAND,
    output logic       CAL_BUSY,
    output logic       CAL_DONE,
    output logic       CAL_FAIL
);

  localparam real IBIAS_MIN_A = 10.0e-6;
  localparam real STARTUP_NS  = 20.0;
  localparam real SETTLE_NS   = 3200.0;
  localparam int  DIVIDE      = 16;

  `include "athring_behavioural_grid.svh"

  // Interpolate the grid linearly in VCTRL, holding its end values outside it
  function automatic real band_ghz(input logic [3:0] code, input real vctrl);
    real weight;
    if (vctrl <= grid_vctrl[0]) return grid_ghz[code][0];
    for (int k = 1; k < GRID_POINTS; k++)
      if (vctrl <= grid_vctrl[k]) begin
        weight = (vctrl - grid_vctrl[k - 1]) / (grid_vctrl[k] - grid_vctrl[k - 1]);
        return grid_ghz[code][k - 1] + weight * (grid_ghz[code][k] - grid_ghz[code][k - 1]);
      end
    return grid_ghz[code][GRID_POINTS - 1];
  endfunction

  // Band search, as synthesised
  athring_band_search search (
      .clk_ref (REF_CLK),
      .rst_n   (RST_N),
      .pd      (PD),
      .en      (EN),
      .div_out (DIV_OUT),
      .target  (TARGET),
      .band_ovr(BAND_OVR),
      .band_set(BAND_SET),
      .band    (BAND),
      .cal_busy(CAL_BUSY),
      .cal_done(CAL_DONE),
      .cal_fail(CAL_FAIL)
  );

  // Bias, settled 3.2 us after the bench current is present with PD low. Each
  // change is numbered, so that a settling time cut short by PD is discarded.
  logic biased, settled;
  int   bias_changes = 0;
  int   settled_change = -1;

  assign biased  = PD === 1'b0 && IBIAS > IBIAS_MIN_A;
  assign settled = biased && settled_change == bias_changes;

  always @(biased) begin
    bias_changes = bias_changes + 1;
    settled_change <= #(SETTLE_NS) bias_changes;
  end

  // Ring and output buffer. The ring runs while EN is high and the bias has
  // settled, and starts within the start-up limit of 20 ns. Stopped by EN, it
  // leaves CLK_OUT high or low, at the level of its last edge, and the divider
  // where it was. PD holds CLK_OUT low. An unknown BAND, before the first
  // reset, holds the ring still.
  logic running;
  real  next_ns;

  assign running = EN === 1'b1 && settled;

  initial begin
    CLK_OUT = 1'b0;
    forever begin
      wait (running);
      #(STARTUP_NS);
      next_ns = $realtime;
      while (running) begin
        if ($isunknown(BAND)) begin
          wait (!$isunknown(BAND) || !running);
          next_ns = $realtime;
        end else begin
          next_ns = next_ns + 0.5 / band_ghz(BAND, VCTRL);
          #(next_ns - $realtime);
          if (running) CLK_OUT = ~CLK_OUT;
        end
      end
    end
  end

  always @(PD)
    if (PD === 1'b1) CLK_OUT = 1'b0;

  // Divide by 16, held low under PD
  int edges = 0;

  initial DIV_OUT = 1'b0;

  always @(posedge CLK_OUT or posedge PD)
    if (PD === 1'b1) begin
      edges   = 0;
      DIV_OUT = 1'b0;
    end else if (CLK_OUT === 1'b1) begin
      edges = (edges + 1) % (DIVIDE / 2);
      if (edges == 0) DIV_OUT = ~DIV_OUT;
    end

endmodule
