`timescale 1ns / 1ps

// one vector each way, since d_cosim connects its ports by position
module testctl_cosim (
  input  logic [3:0] pins,
  output logic [6:0] levels
);

  kasbb_testctl controller (
    .rst_n  (pins[3]),
    .sclk   (pins[2]),
    .csn    (pins[1]),
    .sdi    (pins[0]),
    .sdo    (levels[6]),
    .mode_q (levels[5:3]),
    .mode_i (levels[2:0])
  );

endmodule
