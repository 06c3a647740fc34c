`timescale 1ns / 1ps

module kasbb_control (
  input  logic       rst_n,
  input  logic       sclk,
  input  logic       csn,
  input  logic       sdi,
  output logic       sdo,
  output logic [2:0] mode_i,
  output logic [2:0] mode_q,
  input  logic       clk,
  input  logic       start,
  input  logic       cmp,
  output logic       en,
  output logic       charge,
  output logic       latch,
  output logic [5:0] trial,
  output logic [5:0] code,
  output logic       done,
  output logic       range
);

  kasbb_testctl controller (.rst_n, .sclk, .csn, .sdi, .sdo, .mode_i, .mode_q);

  kasbb_rctune tuner (.clk, .rst_n, .start, .cmp, .en, .charge, .latch, .trial, .code, .done, .range);

endmodule
