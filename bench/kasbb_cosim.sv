`timescale 1ns / 1ps

// One top for both controllers, so every deck loads one d_cosim instance.
// One vector each way, since d_cosim connects by position.
module kasbb_cosim (
  input  logic [6:0]  pins,
  output logic [23:0] levels
);

  logic       force_on, force_toggle, restart, restart_ack;
  logic [5:0] force_code, result;

  kasbb_testctl controller (
    .rst_n  (pins[6]),
    .sclk   (pins[5]),
    .csn    (pins[4]),
    .sdi    (pins[3]),
    .sdo    (levels[23]),
    .mode_q (levels[22:20]),
    .mode_i (levels[19:17]),
    .code   (result),
    .done   (levels[1]),
    .restart_ack,
    .force_on,
    .force_code,
    .force_toggle,
    .restart
  );

  kasbb_rctune tuner (
    .clk    (pins[2]),
    .rst_n  (pins[6]),
    .start  (pins[1]),
    .cmp    (pins[0]),
    .force_on,
    .force_code,
    .force_toggle,
    .restart,
    .restart_ack,
    .en     (levels[16]),
    .charge (levels[15]),
    .latch  (levels[14]),
    .trial  (levels[13:8]),
    .code   (levels[7:2]),
    .result,
    .done   (levels[1]),
    .range  (levels[0])
  );

endmodule
