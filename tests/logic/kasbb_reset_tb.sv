`timescale 1ns / 1ps

module kasbb_reset_tb;

  localparam int HALF = 50;
  // csn and sdi change this long after the falling edge of sclk, and start and
  // rst_n in the tuner cases this long after the rising edge of clk
  localparam int SKEW = 10;
  localparam int GAP = 4;
  localparam realtime TICK = 62.5;
  localparam int LIMIT = 200;
  // the comparator below keeps every trial code up to this one
  localparam logic [5:0] TUNED = 6'd22;

  // outputs of both modules as {en, charge, latch, trial, code, done, range, sdo, mode_q, mode_i}
  typedef logic [23:0] outputs_t;
  localparam outputs_t EVERY = '1;
  localparam outputs_t CONTROLLER = {17'h0, 7'h7f};
  localparam outputs_t TUNER = {17'h1ffff, 7'h0};
  localparam outputs_t TRIAL = {3'b0, 6'h3f, 15'h0};
  localparam outputs_t RESET = {3'b000, 6'b100000, 6'b100000, 2'b00, 7'b0};
  localparam outputs_t CALIBRATING = {3'b100, 6'b100000, 6'b100000, 2'b00, 7'b0};
  localparam outputs_t CALIBRATED = {3'b000, TUNED, TUNED, 2'b10, 7'b0};

  // tuner resets in settle, first charge, latch, decision, discharge, last decision and after done
  int offsets [16] = '{0, 6, 11, 12, 13, 27, 28, 29, 30, 31, 33, 34, 80, 139, 140, 143};

  logic       rst_n, sclk, csn, sdi;
  logic       sdo;
  logic [2:0] mode_i, mode_q;
  logic       clk, start, cmp;
  logic       en, charge, latch, done, range;
  logic [5:0] trial, code;

  kasbb_testctl controller (.rst_n, .sclk, .csn, .sdi, .sdo, .mode_i, .mode_q);
  kasbb_rctune tuner (.clk, .rst_n, .start, .cmp, .en, .charge, .latch, .trial, .code, .done, .range);

  wire outputs_t outputs = {en, charge, latch, trial, code, done, range, sdo, mode_q, mode_i};

  // second copies, held in reset from time zero with their clocks stopped
  logic       held_rst_n;
  logic       held_sdo;
  logic [2:0] held_mode_i, held_mode_q;
  logic       held_en, held_charge, held_latch, held_done, held_range;
  logic [5:0] held_trial, held_code;

  kasbb_testctl held_controller (
    .rst_n(held_rst_n), .sclk(1'b0), .csn(1'b1), .sdi(1'b0),
    .sdo(held_sdo), .mode_i(held_mode_i), .mode_q(held_mode_q)
  );

  kasbb_rctune held_tuner (
    .clk(1'b0), .rst_n(held_rst_n), .start(1'b0), .cmp(1'b0),
    .en(held_en), .charge(held_charge), .latch(held_latch), .trial(held_trial), .code(held_code),
    .done(held_done), .range(held_range)
  );

  wire outputs_t held_outputs = {
    held_en, held_charge, held_latch, held_trial, held_code, held_done, held_range,
    held_sdo, held_mode_q, held_mode_i
  };

  // tuner clock, stopped low while clock_on is low
  logic clock_on = 1'b1;

  initial clk = 1'b0;
  always #(TICK / 2) clk = clock_on && !clk;

  // replica and comparator, answering 20 ns after latch rises
  initial cmp = 1'b0;
  always @(posedge latch) cmp <= #20 (trial <= TUNED);

  int checks = 0;
  int failures = 0;
  int unknown = 0;

  function automatic int unknown_bits(outputs_t value, outputs_t mask);
    int count = 0;
    for (int i = 0; i < $bits(outputs_t); i++)
      if (mask[i] && value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic check(string label, outputs_t actual, outputs_t expected, outputs_t mask);
    int count = unknown_bits(actual, mask);
    checks++;
    unknown += count;
    if (count != 0 || (actual & mask) !== (expected & mask)) begin
      failures++;
      $display("reset test: %s at %0t: expected %b, got %b", label, $time, expected & mask, actual & mask);
    end
  endtask

  task automatic check_known(string label, outputs_t actual);
    int count = unknown_bits(actual, EVERY);
    checks++;
    unknown += count;
    if (count != 0) begin
      failures++;
      $display("reset test: %s at %0t: expected known, got %b", label, $time, actual);
    end
  endtask

  task automatic check_reset(string label);
    check(label, outputs, RESET, EVERY);
  endtask

  // after release the tuner calibrates, so only the controller is judged
  task automatic check_controller_reset(string label);
    check(label, outputs, RESET, CONTROLLER);
  endtask

  task automatic check_controller(string label, logic [6:0] expected);
    check(label, outputs, {17'h0, expected}, CONTROLLER);
  endtask

  // sclk, csn and sdi
  task automatic rise(output logic sample);
    #(HALF - SKEW);
    sample = sdo;
    sclk = 1'b1;
  endtask

  task automatic fall;
    #HALF;
    sclk = 1'b0;
    #SKEW;
  endtask

  task automatic cycle(output logic sample);
    rise(sample);
    fall();
  endtask

  task automatic idle(int cycles);
    logic sample;
    csn = 1'b1;
    sdi = 1'b0;
    repeat (cycles) cycle(sample);
  endtask

  // vvp 13 crashes on a task output bound to a variable bit select, so the
  // sample goes through a local
  task automatic shift(logic [7:0] bits, int count, output logic [7:0] samples);
    logic sample;
    csn = 1'b0;
    samples = 8'b0;
    for (int i = 0; i < count; i++) begin
      sdi = bits[7 - i];
      cycle(sample);
      samples[7 - i] = sample;
    end
  endtask

  task automatic send(logic [7:0] bits);
    logic [7:0] samples;
    shift(bits, 8, samples);
    idle(GAP);
  endtask

  // one good frame that writes normal to I, checking the readback on sdo
  task automatic read(string label, logic [7:0] expected);
    logic [7:0] samples;
    int count;
    shift(8'b1010_0000, 8, samples);
    idle(GAP);
    count = 0;
    for (int i = 0; i < 8; i++)
      if (samples[i] !== 1'b0 && samples[i] !== 1'b1)
        count++;
    checks++;
    unknown += count;
    if (count != 0 || samples !== expected) begin
      failures++;
      $display("reset test: %s readback at %0t: expected %b, got %b", label, $time, expected, samples);
    end
  endtask

  // rst_n changes 15 ns into the low phase of the next cycle
  task automatic reset_in_cycle(logic level);
    logic sample;
    fork
      cycle(sample);
      #15 rst_n = level;
    join
  endtask

  task automatic set_modes;
    send(8'b1010_0101);
    send(8'b1011_0110);
    check_controller("modes set", {1'b0, 3'b110, 3'b101});
  endtask

  // clk edges
  task automatic tick(int count);
    repeat (count) @(posedge clk);
    #SKEW;
  endtask

  task automatic pulse_start;
    start = 1'b1;
    tick(1);
    start = 1'b0;
  endtask

  // two flops take the release, and the calibration starts on the third edge
  task automatic follow_release(string label);
    tick(2);
    check_reset({label, ", two edges after release"});
    tick(1);
    check({label, ", calibration started"}, outputs, CALIBRATING, TUNER);
  endtask

  task automatic await_done(string label);
    int count = 0;
    while (done !== 1'b1 && count < LIMIT) begin
      tick(1);
      count++;
    end
    check({label, ", calibrated"}, outputs, CALIBRATED, TUNER & ~TRIAL);
  endtask

  task automatic reset_tuner(int offset);
    string label;
    label = $sformatf("tuner reset %0d periods into a calibration", offset);
    pulse_start();
    tick(offset);
    rst_n = 1'b0;
    #1 check_reset({label, ", at once"});
    tick(3);
    check_reset({label, ", in reset"});
    rst_n = 1'b1;
    follow_release(label);
    await_done(label);
  endtask

  // every output change after the first reset
  logic armed = 1'b0;
  logic held_armed = 1'b0;

  always @(outputs)
    if (armed)
      check_known("output change", outputs);

  always @(held_outputs)
    if (held_armed)
      check_known("held output change", held_outputs);

  logic [7:0] samples;
  logic       sample;

  initial begin
    held_rst_n = 1'b0;
    #1 held_armed = 1'b1;
    #499;
    check("held from time zero", held_outputs, RESET, EVERY);
    held_rst_n = 1'b1;
    #500;
    check("held from time zero, released", held_outputs, RESET, EVERY);
  end

  initial begin
    $timeformat(-9, 0, " ns", 0);
    rst_n = 1'b1;
    sclk = 1'b0;
    csn = 1'b1;
    sdi = 1'b0;
    start = 1'b0;

    // power-up, sclk running
    idle(3);
    reset_in_cycle(1'b0);
    armed = 1'b1;
    check_reset("power-up, sclk running, in reset");
    repeat (3) begin
      idle(1);
      check_reset("power-up, sclk running, in reset");
    end
    reset_in_cycle(1'b1);
    idle(GAP);
    check_controller_reset("power-up, sclk running, released");
    read("power-up, sclk running", 8'b0);

    // idle, sclk stopped
    set_modes();
    #1000 rst_n = 1'b0;
    #100 check_reset("idle, sclk stopped, in reset");
    #1000 check_reset("idle, sclk stopped, in reset");
    rst_n = 1'b1;
    #100 check_controller_reset("idle, sclk stopped, released");
    idle(GAP);
    check_controller_reset("idle, sclk stopped, clocked");
    read("idle, sclk stopped", 8'b0);

    // modes and error set, sclk running
    set_modes();
    send(8'b1110_0000);
    read("error set", 8'b1011_0101);
    send(8'b1010_1000);
    reset_in_cycle(1'b0);
    check_reset("error set, sclk running, in reset");
    repeat (4) begin
      idle(1);
      check_reset("error set, sclk running, in reset");
    end
    reset_in_cycle(1'b1);
    idle(GAP);
    check_controller_reset("error set, sclk running, released");
    read("error set, sclk running", 8'b0);

    // mid-frame, sclk running, the frame completed in reset
    set_modes();
    shift(8'b1011_0001, 4, samples);
    fork
      begin
        sdi = 1'b0;
        cycle(sample);
      end
      #15 rst_n = 1'b0;
    join
    check_reset("mid-frame, sclk running, in reset");
    for (int i = 2; i < 5; i++) begin
      sdi = i[0];
      cycle(sample);
      check_reset("mid-frame, sclk running, in reset");
    end
    csn = 1'b1;
    sdi = 1'b0;
    reset_in_cycle(1'b1);
    idle(GAP);
    check_controller_reset("mid-frame, sclk running, released");
    read("mid-frame, sclk running", 8'b0);

    // mid-frame, sclk stopped high
    set_modes();
    shift(8'b1011_0001, 2, samples);
    sdi = 1'b1;
    rise(sample);
    #200 rst_n = 1'b0;
    #100 check_reset("mid-frame, sclk stopped high, in reset");
    #1000 rst_n = 1'b1;
    #100 check_controller_reset("mid-frame, sclk stopped high, released");
    fall();
    idle(GAP);
    check_controller_reset("mid-frame, sclk stopped high, frame abandoned");
    read("mid-frame, sclk stopped high", 8'b0);

    // mid-frame, sclk stopped low, the rest of the frame clocked after reset
    set_modes();
    shift(8'b1010_0100, 5, samples);
    #500 rst_n = 1'b0;
    #100 check_reset("mid-frame, sclk stopped low, in reset");
    #500 rst_n = 1'b1;
    #100 check_controller_reset("mid-frame, sclk stopped low, released");
    csn = 1'b0;
    for (int i = 5; i < 8; i++) begin
      sdi = i[0];
      cycle(sample);
    end
    idle(GAP);
    check_controller("mid-frame, sclk stopped low, rest dropped", {1'b1, 3'b000, 3'b000});
    read("mid-frame, sclk stopped low, rest dropped", 8'b1000_0000);

    // tuner reset in each phase of a calibration, sclk stopped
    await_done("tuner before its cases");
    foreach (offsets[i])
      reset_tuner(offsets[i]);

    // tuner with clk stopped low through reset and release
    pulse_start();
    tick(40);
    clock_on = 1'b0;
    #100 rst_n = 1'b0;
    #1 check_reset("tuner, clk stopped, at once");
    #1000 check_reset("tuner, clk stopped, in reset");
    rst_n = 1'b1;
    #1000 check_reset("tuner, clk stopped, released");
    clock_on = 1'b1;
    follow_release("tuner, clk restarted");
    await_done("tuner, clk restarted");

    #1000;
    $display("reset test: %0d checks, %0d failed, %0d unknown outputs", checks, failures, unknown);
    $finish;
  end

endmodule
