`timescale 1ns / 1ps

module kasbb_rctune #(
  parameter int SETTLE    = 12,
  parameter int DISCHARGE = 4,
  parameter int CHARGE    = 16
) (
  input  logic       clk,
  input  logic       rst_n,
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

  typedef enum logic [2:0] {
    IDLE,
    SETTLING,
    DISCHARGING,
    CHARGING,
    LATCHING,
    DECIDING
  } state_t;

  localparam logic [5:0] MID_SCALE = 6'b100000;

  // reset asserts at once and releases on the clock
  logic reset_meta, reset_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_sync <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_sync <= reset_meta;
    end
  end

  // a calibration starts once after reset and on every rising edge of start
  logic started, start_seen;
  wire  begin_run = !started || (start && !start_seen);

  state_t     state;
  logic [4:0] count;
  logic [2:0] position;

  always_ff @(posedge clk or negedge reset_sync) begin
    if (!reset_sync) begin
      started    <= 1'b0;
      start_seen <= 1'b0;
      state      <= IDLE;
      count      <= 5'd0;
      position   <= 3'd5;
      en         <= 1'b0;
      charge     <= 1'b0;
      latch      <= 1'b0;
      trial      <= MID_SCALE;
      code       <= MID_SCALE;
      done       <= 1'b0;
      range      <= 1'b0;
    end else begin
      started    <= 1'b1;
      start_seen <= start;

      if (begin_run) begin
        state    <= SETTLING;
        count    <= 5'(SETTLE - 1);
        position <= 3'd5;
        en       <= 1'b1;
        charge   <= 1'b0;
        latch    <= 1'b0;
        trial    <= MID_SCALE;
        done     <= 1'b0;
      end else begin
        case (state)
          SETTLING, DISCHARGING:
            if (count != 5'd0) begin
              count <= count - 5'd1;
            end else begin
              state  <= CHARGING;
              count  <= 5'(CHARGE - 1);
              charge <= 1'b1;
            end

          // latch rises exactly CHARGE periods after charge, from the same clock
          CHARGING:
            if (count != 5'd0) begin
              count <= count - 5'd1;
            end else begin
              state <= LATCHING;
              latch <= 1'b1;
            end

          LATCHING: begin
            state <= DECIDING;
            latch <= 1'b0;
          end

          // The comparator holds its decision from the latch edge on, so cmp is
          // stable here and is sampled without a synchroniser. High means that
          // the replica charged too fast, so the trial bit stays.
          DECIDING: begin
            charge <= 1'b0;
            if (!cmp)
              trial[position] <= 1'b0;
            if (position != 3'd0) begin
              trial[position - 3'd1] <= 1'b1;
              position <= position - 3'd1;
              state    <= DISCHARGING;
              count    <= 5'(DISCHARGE - 1);
            end else begin
              state <= IDLE;
              en    <= 1'b0;
              done  <= 1'b1;
              code  <= {trial[5:1], cmp};
              range <= {trial[5:1], cmp} == 6'd0 || {trial[5:1], cmp} == 6'd63;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
