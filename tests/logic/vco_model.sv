// Behavioural VCO and divider

`timescale 1ns / 1fs

module vco_model (
    input  logic       run,
    input  logic [3:0] band,
    input  real        start_ns,
    output logic       div_out
);

  localparam int BANDS = 16;

  real band_ghz [BANDS];
  bit  loaded = 1'b0;

  // Read one frequency in GHz a line, band 0 first
  task automatic load(input string path);
    int  file;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "vco_model: can't open %s", path);
    for (int code = 0; code < BANDS; code++) begin
      if ($fscanf(file, "%f\n", value) != 1 || !(value > 0.0))
        $fatal(1, "vco_model: %s has no frequency for band %0d", path, code);
      band_ghz[code] = value;
    end
    $fclose(file);
    loaded = 1'b1;
  endtask

  // Toggle at half the divided period of the band in use. Edges are placed on
  // absolute times, so that rounding does not build up over a count window.
  real next_ns;

  initial begin
    div_out = 1'b0;
    forever begin
      wait (run);
      if (!loaded) $fatal(1, "vco_model: started without a band table");
      div_out = 1'b0;
      next_ns = $realtime + start_ns;
      while (run) begin
        #(next_ns - $realtime);
        if (run) begin
          if ($isunknown(band)) $fatal(1, "vco_model: band unknown at %0t", $realtime);
          div_out = ~div_out;
          next_ns = next_ns + 8.0 / band_ghz[band];
        end
      end
    end
  end

endmodule
