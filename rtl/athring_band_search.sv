// Band search for the athring VCO

`timescale 1ns / 1ps

module athring_band_search (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       en,
    input  logic       div_out,
    input  logic [5:0] target,
    input  logic       band_ovr,
    input  logic [3:0] band_set,
    output logic [3:0] band,
    output logic       cal_busy,
    output logic       cal_done,
    output logic       cal_fail
);

  localparam int PREWAIT_CYCLES = 100;
  localparam int SETTLE_CYCLES  = 4;
  localparam int GATE_CYCLES    = 32;
  localparam int REPLY_CYCLES   = 16;
  localparam int QUIET_CYCLES   = 4;

  localparam logic [3:0] BAND_START = 4'b1000;

  typedef enum logic [2:0] {
    IDLE,
    PREWAIT,
    SETTLE,
    GATE,
    COLLECT,
    NEXT
  } state_t;

  // Reference domain

  // Hold reset while powered down
  logic reset_n;

  always_comb reset_n = rst_n & ~pd;

  // Stop the reference clock while powered down
  logic pd_n, ref_clock;

  assign pd_n = ~pd;

  sky130_fd_sc_hd__dlclkp_1 ref_clock_gate (
      .GATE(pd_n),
      .CLK (clk_ref),
      .GCLK(ref_clock)
  );

  // Release reset on the reference clock
  logic ref_reset_meta, ref_reset_done, ref_rst_n;

  always_ff @(posedge ref_clock or negedge reset_n)
    if (!reset_n) {ref_reset_done, ref_reset_meta} <= 2'b00;
    else        {ref_reset_done, ref_reset_meta} <= {ref_reset_meta, 1'b1};

  // Gate with rst_n as well, so reset asserts at once. Written as always_comb
  // because that runs at time 0: a simulator that starts with rst_n already low
  // (d_cosim does) then still sees this net fall.
  always_comb ref_rst_n = ref_reset_done & reset_n;

  // Synchronise control inputs
  logic [1:0] en_sync, ovr_sync;
  logic [5:0] target_sync [2];
  logic [5:0] target_last, target_taken;
  logic       en_last, ovr_last;

  always_ff @(posedge ref_clock or negedge ref_rst_n)
    if (!ref_rst_n) begin
      en_sync        <= 2'b00;
      ovr_sync       <= 2'b00;
      target_sync[0] <= '0;
      target_sync[1] <= '0;
      target_last    <= '0;
      en_last        <= 1'b0;
      ovr_last       <= 1'b0;
    end else begin
      en_sync        <= {en_sync[0], en};
      ovr_sync       <= {ovr_sync[0], band_ovr};
      target_sync[0] <= target;
      target_sync[1] <= target_sync[0];
      target_last    <= target_sync[1];
      en_last        <= en_sync[1];
      ovr_last       <= ovr_sync[1];
    end

  // Take the target once two synchronised samples agree
  logic target_change;

  assign target_change = (target_sync[1] == target_last) && (target_last != target_taken);

  always_ff @(posedge ref_clock or negedge ref_rst_n)
    if (!ref_rst_n)         target_taken <= '0;
    else if (target_change) target_taken <= target_last;

  // Decode events
  logic enabled, overridden, start;

  assign enabled    = en_sync[1];
  assign overridden = ovr_sync[1];
  assign start      = (enabled && !en_last) || (!overridden && ovr_last) || target_change;

  // Return the count from the counter domain
  logic [7:0] count_held;
  logic       ack;
  logic [1:0] ack_sync;

  always_ff @(posedge ref_clock or negedge ref_rst_n)
    if (!ref_rst_n) ack_sync <= 2'b00;
    else            ack_sync <= {ack_sync[0], ack};

  // Search
  state_t     state;
  logic [6:0] timer;
  logic [3:0] mask, result;
  logic [7:0] low_count, high_count;
  logic       low_valid, high_valid;
  logic       gate, req;
  logic [7:0] count_target;
  logic       trial_kept;
  logic [7:0] low_error, high_error;

  assign count_target = {1'b0, target_taken, 1'b0};
  assign trial_kept   = count_held <= count_target;

  // Take both distances as magnitudes, since band 0 may already count above the target
  assign low_error  = (low_count >= count_target) ? low_count - count_target
                                                  : count_target - low_count;
  assign high_error = (high_count >= count_target) ? high_count - count_target
                                                   : count_target - high_count;

  always_ff @(posedge ref_clock or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state      <= IDLE;
      timer      <= '0;
      mask       <= '0;
      result     <= '0;
      low_count  <= '0;
      high_count <= '0;
      low_valid  <= 1'b0;
      high_valid <= 1'b0;
      gate       <= 1'b0;
      req        <= 1'b0;
      band       <= BAND_START;
      cal_busy   <= 1'b0;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
    end else if (overridden) begin
      state    <= IDLE;
      gate     <= 1'b0;
      req      <= 1'b0;
      band     <= band_set;
      cal_busy <= 1'b0;
      cal_done <= 1'b0;
    end else if (!enabled) begin
      state    <= IDLE;
      gate     <= 1'b0;
      req      <= 1'b0;
      band     <= BAND_START;
      cal_busy <= 1'b0;
      cal_done <= 1'b0;
    end else if (start) begin
      state      <= PREWAIT;
      timer      <= '0;
      mask       <= BAND_START;
      result     <= '0;
      low_valid  <= 1'b0;
      high_valid <= 1'b0;
      gate       <= 1'b0;
      req        <= 1'b0;
      band       <= BAND_START;
      cal_busy   <= 1'b1;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
    end else begin
      case (state)
        IDLE: ;

        // Let the loop filter and bias lines settle
        PREWAIT: begin
          timer <= timer + 1'b1;
          if (timer == 7'(PREWAIT_CYCLES - 1)) begin
            state <= SETTLE;
            timer <= '0;
          end
        end

        // Settle after a band change, and wait for the last reply to clear
        SETTLE: begin
          timer <= timer + 1'b1;
          if (timer >= 7'(SETTLE_CYCLES - 1) && !ack_sync[1]) begin
            state <= GATE;
            timer <= '0;
            gate  <= 1'b1;
          end else if (timer == 7'(REPLY_CYCLES - 1)) begin
            state    <= IDLE;
            band     <= BAND_START;
            cal_busy <= 1'b0;
            cal_fail <= 1'b1;
          end
        end

        // Count for exactly GATE_CYCLES
        GATE: begin
          timer <= timer + 1'b1;
          if (timer == 7'(GATE_CYCLES - 1)) begin
            state <= COLLECT;
            timer <= '0;
            gate  <= 1'b0;
            req   <= 1'b1;
          end
        end

        // Take the count and sort it into the bracket
        COLLECT: begin
          timer <= timer + 1'b1;
          if (ack_sync[1]) begin
            state <= NEXT;
            req   <= 1'b0;
            if (mask != 4'b0000) begin
              mask <= mask >> 1;
              if (trial_kept) begin
                result    <= band;
                low_count <= count_held;
                low_valid <= 1'b1;
              end else begin
                high_count <= count_held;
                high_valid <= 1'b1;
              end
            end else if (band == result) begin
              low_count <= count_held;
              low_valid <= 1'b1;
            end else begin
              high_count <= count_held;
              high_valid <= 1'b1;
            end
          end else if (timer == 7'(REPLY_CYCLES - 1)) begin
            state    <= IDLE;
            req      <= 1'b0;
            band     <= BAND_START;
            cal_busy <= 1'b0;
            cal_fail <= 1'b1;
          end
        end

        // Pick the next trial, or the nearer band of the bracket
        NEXT: begin
          timer <= '0;
          if (mask != 4'b0000) begin
            state <= SETTLE;
            band  <= result | mask;
          end else if (!low_valid) begin
            state <= SETTLE;
            band  <= result;
          end else if (!high_valid && result != 4'b1111) begin
            state <= SETTLE;
            band  <= result + 1'b1;
          end else begin
            state    <= IDLE;
            band     <= (high_valid && high_error < low_error) ? result + 1'b1 : result;
            cal_busy <= 1'b0;
            cal_done <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end

  // Keep the counter clock on from the start of a search until the handshake
  // has been quiet for QUIET_CYCLES. An acknowledge that is still rising or
  // falling when the clock stops would stay high, and the next search would
  // then time out in SETTLE.
  logic       count_clock_on;
  logic [1:0] quiet;
  logic       handshake_idle;

  assign handshake_idle = state == IDLE && !req && ack_sync == 2'b00;

  always_ff @(posedge ref_clock or negedge ref_rst_n)
    if (!ref_rst_n) begin
      quiet          <= '0;
      count_clock_on <= 1'b0;
    end else if (!handshake_idle) begin
      quiet          <= '0;
      count_clock_on <= 1'b1;
    end else if (quiet != 2'(QUIET_CYCLES - 1)) begin
      quiet <= quiet + 1'b1;
    end else begin
      count_clock_on <= 1'b0;
    end

  // Counter domain (div_out)

  // Take the clock enable on the free-running divider clock. These two
  // flip-flops and the gate's latch are all that DIV_OUT reaches when idle.
  logic [1:0] clock_on_sync;
  logic       div_clock;

  always_ff @(posedge div_out or negedge reset_n)
    if (!reset_n) clock_on_sync <= 2'b00;
    else          clock_on_sync <= {clock_on_sync[0], count_clock_on};

  sky130_fd_sc_hd__dlclkp_1 div_clock_gate (
      .GATE(clock_on_sync[1]),
      .CLK (div_out),
      .GCLK(div_clock)
  );

  // Release reset on the gated divider clock
  logic div_reset_meta, div_reset_done, div_rst_n;

  always_ff @(posedge div_clock or negedge reset_n)
    if (!reset_n) {div_reset_done, div_reset_meta} <= 2'b00;
    else        {div_reset_done, div_reset_meta} <= {div_reset_meta, 1'b1};

  always_comb div_rst_n = div_reset_done & reset_n;

  // Synchronise gate and request
  logic [1:0] gate_sync, req_sync;
  logic       gate_last;
  logic [7:0] count;

  always_ff @(posedge div_clock or negedge div_rst_n)
    if (!div_rst_n) begin
      gate_sync <= 2'b00;
      req_sync  <= 2'b00;
      gate_last <= 1'b0;
    end else begin
      gate_sync <= {gate_sync[0], gate};
      req_sync  <= {req_sync[0], req};
      gate_last <= gate_sync[1];
    end

  // Count edges while the gate is open
  always_ff @(posedge div_clock or negedge div_rst_n)
    if (!div_rst_n)         count <= '0;
    else if (!gate_sync[1]) count <= '0;
    else if (count != 8'hFF) count <= count + 1'b1;

  // Hold the count as the gate closes
  always_ff @(posedge div_clock or negedge div_rst_n)
    if (!div_rst_n)                      count_held <= '0;
    else if (gate_last && !gate_sync[1]) count_held <= count;

  // Acknowledge only after the gate has been seen closed for a cycle, because
  // the request rises with the gate close and may cross first. The held count
  // then stays put, since the next gate waits for this acknowledge to drop.
  always_ff @(posedge div_clock or negedge div_rst_n)
    if (!div_rst_n) ack <= 1'b0;
    else            ack <= req_sync[1] && !gate_sync[1] && !gate_last;

endmodule
