`timescale 1ns / 1ps

module kasbb_testctl (
  input  logic       rst_n,
  input  logic       sclk,
  input  logic       csn,
  input  logic       sdi,
  output logic       sdo,
  output logic [2:0] mode_i,
  output logic [2:0] mode_q,
  // result register, done and restart_ack of kasbb_rctune, on clk
  input  logic [5:0] code,
  input  logic       done,
  input  logic       restart_ack,
  // to kasbb_rctune: force_on and force_code are steady whenever force_toggle
  // flips, and the toggles cross into clk through two flops there
  output logic       force_on,
  output logic [5:0] force_code,
  output logic       force_toggle,
  output logic       restart
);

  localparam logic [2:0] KEY = 3'b101;
  localparam logic [2:0] READ = 3'b000;
  localparam logic [2:0] RESTART = 3'b001;
  localparam logic [2:0] FORCE = 3'b010;
  localparam logic [2:0] RELEASE = 3'b011;

  // csn and sdi pass the same two flops, so the frame stays aligned with its
  // bits and sclk must run three edges after csn rises for the frame to apply
  logic csn_meta, csn_sync, sdi_meta, sdi_sync;

  // done of the tuner, a level held for a whole calibration, the acknowledge
  // of the last restart and the result, which is held one edge more
  logic       done_meta, done_sync, ack_meta, ack_sync;
  logic [5:0] code_meta, code_sync, code_held;

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      csn_meta  <= 1'b1;
      csn_sync  <= 1'b1;
      sdi_meta  <= 1'b0;
      sdi_sync  <= 1'b0;
      done_meta <= 1'b0;
      done_sync <= 1'b0;
      ack_meta  <= 1'b0;
      ack_sync  <= 1'b0;
      code_meta <= 6'b000000;
      code_sync <= 6'b000000;
      code_held <= 6'b000000;
    end else begin
      csn_meta  <= csn;
      csn_sync  <= csn_meta;
      sdi_meta  <= sdi;
      sdi_sync  <= sdi_meta;
      done_meta <= done;
      done_sync <= done_meta;
      ack_meta  <= restart_ack;
      ack_sync  <= ack_meta;
      code_meta <= code;
      code_sync <= code_meta;
      code_held <= code_sync;
    end
  end

  // frame shift register and bit count; a force frame is the only 16-bit one
  logic [15:0] frame;
  logic [4:0]  count;

  wire        ended = csn_sync && count != 5'd0;
  wire [7:0]  head = count == 5'd16 ? frame[15:8] : frame[7:0];
  wire        key_ok = head[7:5] == KEY;
  wire        tuning = head[3];
  wire        short_frame = count == 5'd8 && key_ok;
  // tuning frames serve both channels, so their channel bit must be 0
  wire        tuning_ok = key_ok && tuning && !head[4];
  wire        mode_ok = short_frame && !tuning && head[1:0] != 2'b11;
  wire        read_ok = short_frame && tuning_ok && head[2:0] == READ;
  wire        restart_ok = short_frame && tuning_ok && head[2:0] == RESTART;
  wire        release_ok = short_frame && tuning_ok && head[2:0] == RELEASE;
  wire        force_ok = count == 5'd16 && tuning_ok && head[2:0] == FORCE && frame[7:6] == 2'b00;
  wire        frame_ok = mode_ok || read_ok || restart_ok || release_ok || force_ok;

  logic error;
  // readback view: 0 after a mode frame, 1 after a read frame
  logic tuning_view;

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      frame        <= 16'h0000;
      count        <= 5'd0;
      mode_i       <= 3'b000;
      mode_q       <= 3'b000;
      error        <= 1'b0;
      tuning_view  <= 1'b0;
      force_on     <= 1'b0;
      force_code   <= 6'b000000;
      force_toggle <= 1'b0;
      restart      <= 1'b0;
    end else if (!csn_sync) begin
      frame <= {frame[14:0], sdi_sync};
      if (count != 5'h1f)
        count <= count + 5'd1;
    end else if (ended) begin
      count <= 5'd0;
      error <= !frame_ok;
      if (mode_ok && !head[4])
        mode_i <= head[2:0];
      if (mode_ok && head[4])
        mode_q <= head[2:0];
      if (mode_ok)
        tuning_view <= 1'b0;
      if (read_ok)
        tuning_view <= 1'b1;
      if (restart_ok)
        restart <= !restart;
      if (force_ok) begin
        force_on     <= 1'b1;
        force_code   <= frame[5:0];
        force_toggle <= !force_toggle;
      end
      if (release_ok) begin
        force_on     <= 1'b0;
        force_toggle <= !force_toggle;
      end
    end
  end

  // Busy lasts from a restart frame until the synchronised done has been seen
  // low and then high. The low counts only once the tuner has acknowledged the
  // restart, because a calibration that ends just as the frame applies would
  // otherwise show its own low and high with the old result.
  logic busy, done_low_seen;

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      busy          <= 1'b0;
      done_low_seen <= 1'b0;
    end else if (ended && restart_ok) begin
      busy          <= 1'b1;
      done_low_seen <= 1'b0;
    end else if (busy && ack_sync == restart) begin
      if (!done_sync)
        done_low_seen <= 1'b1;
      else if (done_low_seen)
        busy <= 1'b0;
    end
  end

  // The result is read only while two samples of it agree, because a calibration
  // from the start pin sets no busy and can end between slow sclk edges with
  // done_sync still high. The code reads 000000 while not ready. A forced code
  // comes from force_code, never from the code bus.
  wire       ready = done_sync && !busy && code_sync == code_held;
  wire [5:0] shown = force_on ? force_code : ready ? code_sync : 6'b000000;

  // readback, loaded while csn is high and shifted out on falling edges;
  // it follows the raw csn, as the tester samples it on the next rising edge
  logic [7:0] readback;

  always_ff @(negedge sclk or negedge rst_n) begin
    if (!rst_n)
      readback <= 8'h00;
    else if (csn)
      readback <= tuning_view ? {error, ready, shown} : {error, force_on, mode_q, mode_i};
    else
      readback <= {readback[6:0], 1'b0};
  end

  assign sdo = readback[7];

endmodule
