`timescale 1ns / 1ps

module kasbb_testctl (
  input  logic       rst_n,
  input  logic       sclk,
  input  logic       csn,
  input  logic       sdi,
  output logic       sdo,
  output logic [2:0] mode_i,
  output logic [2:0] mode_q
);

  // csn and sdi pass the same two flops, so the frame stays aligned with its
  // bits and sclk must run three edges after csn rises for the frame to apply
  logic csn_meta, csn_sync, sdi_meta, sdi_sync;

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      csn_meta <= 1'b1;
      csn_sync <= 1'b1;
      sdi_meta <= 1'b0;
      sdi_sync <= 1'b0;
    end else begin
      csn_meta <= csn;
      csn_sync <= csn_meta;
      sdi_meta <= sdi;
      sdi_sync <= sdi_meta;
    end
  end

  // frame shift register and bit count
  logic [7:0] frame;
  logic [3:0] count;
  logic       error;

  wire        key_ok   = frame[7:5] == 3'b101;
  wire        reserved = frame[3];
  wire        observe_ok = frame[1:0] != 2'b11;
  wire        frame_ok = count == 4'd8 && key_ok && !reserved && observe_ok;

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      frame  <= 8'h00;
      count  <= 4'd0;
      mode_i <= 3'b000;
      mode_q <= 3'b000;
      error  <= 1'b0;
    end else if (!csn_sync) begin
      frame <= {frame[6:0], sdi_sync};
      if (count != 4'hf)
        count <= count + 4'd1;
    end else if (count != 4'd0) begin
      count <= 4'd0;
      error <= !frame_ok;
      if (frame_ok && !frame[4])
        mode_i <= frame[2:0];
      if (frame_ok && frame[4])
        mode_q <= frame[2:0];
    end
  end

  // readback, loaded while csn is high and shifted out on falling edges;
  // it follows the raw csn, as the tester samples it on the next rising edge
  logic [7:0] readback;

  always_ff @(negedge sclk or negedge rst_n) begin
    if (!rst_n)
      readback <= 8'h00;
    else if (csn)
      readback <= {error, 1'b0, mode_q, mode_i};
    else
      readback <= {readback[6:0], 1'b0};
  end

  assign sdo = readback[7];

endmodule
