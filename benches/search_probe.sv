// Band search with its count brought out

`timescale 1ns / 1ps

module athring_search_probe (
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
    output logic       cal_fail,
    output logic [7:0] count,
    output logic       count_taken
);

  athring_band_search search (.*);

  // Show the held count while the reference domain takes it
  assign count       = search.count_held;
  assign count_taken = search.state == search.COLLECT && search.ack_sync[1];

endmodule
