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

  // between the controllers: the toggles and the force word cross into clk,
  // and the result, done and restart_ack cross into sclk
  logic       force_on, force_toggle, restart, restart_ack;
  logic [5:0] force_code, result;

  kasbb_testctl controller (
    .rst_n, .sclk, .csn, .sdi, .sdo, .mode_i, .mode_q, .code(result), .done, .restart_ack,
    .force_on, .force_code, .force_toggle, .restart
  );

  kasbb_rctune tuner (
    .clk, .rst_n, .start, .cmp, .force_on, .force_code, .force_toggle, .restart, .restart_ack,
    .en, .charge, .latch, .trial, .code, .result, .done, .range
  );

endmodule
