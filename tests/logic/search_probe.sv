// Trial log of the band search

`timescale 1ns / 1ps

module search_probe (
    input logic       clk_ref,
    input logic       restart,
    input logic       gate,
    input logic [3:0] band,
    input logic       count_taken,
    input logic [7:0] count
);

  int trial_bands [$];
  int trial_counts [$];

  // Forget the trials of an aborted search
  always @(posedge clk_ref)
    if (restart) begin
      trial_bands.delete();
      trial_counts.delete();
    end

  // Log each gated band and the count that it returned
  always @(posedge gate) trial_bands.push_back(band);

  always @(posedge clk_ref)
    if (count_taken) trial_counts.push_back(count);

  function automatic string bands_text();
    string text;
    text = "";
    for (int k = 0; k < trial_bands.size(); k++)
      text = {text, k ? "," : "", $sformatf("%0d", trial_bands[k])};
    if (trial_bands.size() == 0) text = "-";
    return text;
  endfunction

  function automatic string counts_text();
    string text;
    text = "";
    for (int k = 0; k < trial_counts.size(); k++)
      text = {text, k ? "," : "", $sformatf("%0d", trial_counts[k])};
    if (trial_counts.size() == 0) text = "-";
    return text;
  endfunction

endmodule
