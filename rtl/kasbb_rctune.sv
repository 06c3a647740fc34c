`timescale 1ns / 1ps

module kasbb_rctune #(
  parameter int SETTLE    = 12,
  parameter int DISCHARGE = 4,
  parameter int CHARGE    = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  // start may come from any clock domain; a calibration starts on its rising edge
  input  logic       start,
  input  logic       cmp,
  // from kasbb_testctl on sclk: force_on and force_code are steady whenever
  // force_toggle flips, and restart flips once for each restart frame
  input  logic       force_on,
  input  logic [5:0] force_code,
  input  logic       force_toggle,
  input  logic       restart,
  // follows restart on the edge at which that calibration begins
  output logic       restart_ack,
  output logic       en,
  output logic       charge,
  output logic       latch,
  output logic [5:0] trial,
  // code drives the banks: the forced code while forced, else the result
  output logic [5:0] code,
  output logic [5:0] result,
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

  // Start, restart and force_toggle each pass two flops before their edge is
  // taken. Start resets high, so a start held high through reset gives no edge.
  logic start_meta, start_sync, start_seen;
  logic restart_meta, restart_sync, restart_seen;
  logic toggle_meta, toggle_sync, toggle_seen;

  always_ff @(posedge clk or negedge reset_sync) begin
    if (!reset_sync) begin
      start_meta   <= 1'b1;
      start_sync   <= 1'b1;
      start_seen   <= 1'b1;
      restart_meta <= 1'b0;
      restart_sync <= 1'b0;
      restart_seen <= 1'b0;
      toggle_meta  <= 1'b0;
      toggle_sync  <= 1'b0;
      toggle_seen  <= 1'b0;
    end else begin
      start_meta   <= start;
      start_sync   <= start_meta;
      start_seen   <= start_sync;
      restart_meta <= restart;
      restart_sync <= restart_meta;
      restart_seen <= restart_sync;
      toggle_meta  <= force_toggle;
      toggle_sync  <= toggle_meta;
      toggle_seen  <= toggle_sync;
    end
  end

  assign restart_ack = restart_seen;

  // a calibration starts once after reset, on a rising edge of start and on
  // every restart frame
  logic started;
  wire  begin_run = !started || (start_sync && !start_seen) || restart_sync != restart_seen;

  // The force word has been steady in its sclk register for two periods when
  // the synchronised toggle arrives, so all of it loads on the same edge.
  wire  load_force = toggle_sync != toggle_seen;
  logic forced;
  logic [5:0] forced_code;

  always_ff @(posedge clk or negedge reset_sync) begin
    if (!reset_sync) begin
      forced      <= 1'b0;
      forced_code <= MID_SCALE;
    end else if (load_force) begin
      forced      <= force_on;
      forced_code <= force_code;
    end
  end

  state_t     state;
  logic [4:0] count;
  logic [2:0] position;

  wire [5:0] decided = {trial[5:1], cmp};
  wire       finishing = !begin_run && state == DECIDING && position == 3'd0;

  always_ff @(posedge clk or negedge reset_sync) begin
    if (!reset_sync) begin
      started    <= 1'b0;
      state      <= IDLE;
      count      <= 5'd0;
      position   <= 3'd5;
      en         <= 1'b0;
      charge     <= 1'b0;
      latch      <= 1'b0;
      trial      <= MID_SCALE;
      result     <= MID_SCALE;
      done       <= 1'b0;
      range      <= 1'b0;
    end else begin
      started <= 1'b1;

      if (begin_run) begin
        state    <= SETTLING;
        count    <= 5'(SETTLE - 1);
        position <= 3'd5;
        en       <= 1'b1;
        charge   <= 1'b0;
        latch    <= 1'b0;
        trial    <= MID_SCALE;
        done     <= 1'b0;
        range    <= 1'b0;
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
              state  <= IDLE;
              en     <= 1'b0;
              done   <= 1'b1;
              result <= decided;
              range  <= decided == 6'd0 || decided == 6'd63;
            end
          end

          default: ;
        endcase
      end
    end
  end

  // The code bus is a register of its own, so it moves once, at done or when a
  // force or release arrives, and never carries a trial code.
  always_ff @(posedge clk or negedge reset_sync) begin
    if (!reset_sync)
      code <= MID_SCALE;
    else if (load_force ? force_on : forced)
      code <= load_force ? force_code : forced_code;
    else
      code <= finishing ? decided : result;
  end

endmodule
