`timescale 1ns / 1ps

module testctl_reset_tb;

  localparam int HALF = 50;
  // csn and sdi change this long after the falling edge of sclk
  localparam int SKEW = 10;
  localparam int GAP = 4;

  logic       rst_n, sclk, csn, sdi;
  logic       sdo;
  logic [2:0] mode_i, mode_q;

  kasbb_testctl dut (.rst_n, .sclk, .csn, .sdi, .sdo, .mode_i, .mode_q);

  // second copy, held in reset from time zero with sclk stopped
  logic       held_rst_n;
  logic       held_sdo;
  logic [2:0] held_mode_i, held_mode_q;

  kasbb_testctl held (
    .rst_n(held_rst_n), .sclk(1'b0), .csn(1'b1), .sdi(1'b0),
    .sdo(held_sdo), .mode_i(held_mode_i), .mode_q(held_mode_q)
  );

  int checks = 0;
  int failures = 0;
  int unknown = 0;

  function automatic int unknown_bits(logic [6:0] value);
    int count = 0;
    for (int i = 0; i < 7; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  // outputs as {sdo, mode_q, mode_i}
  task automatic check(string label, logic [6:0] actual, logic [6:0] expected);
    int count = unknown_bits(actual);
    checks++;
    unknown += count;
    if (count != 0 || actual !== expected) begin
      failures++;
      $display("reset test: %s at %0t: expected %b, got %b", label, $time, expected, actual);
    end
  endtask

  task automatic check_known(string label, logic [6:0] actual);
    int count = unknown_bits(actual);
    checks++;
    unknown += count;
    if (count != 0) begin
      failures++;
      $display("reset test: %s at %0t: expected known, got %b", label, $time, actual);
    end
  endtask

  task automatic check_reset(string label);
    check(label, {sdo, mode_q, mode_i}, 7'b0);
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
    check("modes set", {sdo, mode_q, mode_i}, {1'b0, 3'b110, 3'b101});
  endtask

  // every output change after the first reset
  logic armed = 1'b0;
  logic held_armed = 1'b0;

  always @(sdo, mode_i, mode_q)
    if (armed)
      check_known("output change", {sdo, mode_q, mode_i});

  always @(held_sdo, held_mode_i, held_mode_q)
    if (held_armed)
      check_known("held output change", {held_sdo, held_mode_q, held_mode_i});

  logic [7:0] samples;
  logic       sample;

  initial begin
    held_rst_n = 1'b0;
    #1 held_armed = 1'b1;
    #499;
    check("held from time zero", {held_sdo, held_mode_q, held_mode_i}, 7'b0);
    held_rst_n = 1'b1;
    #500;
    check("held from time zero, released", {held_sdo, held_mode_q, held_mode_i}, 7'b0);
  end

  initial begin
    $timeformat(-9, 0, " ns", 0);
    rst_n = 1'b1;
    sclk = 1'b0;
    csn = 1'b1;
    sdi = 1'b0;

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
    check_reset("power-up, sclk running, released");
    read("power-up, sclk running", 8'b0);

    // idle, sclk stopped
    set_modes();
    #1000 rst_n = 1'b0;
    #100 check_reset("idle, sclk stopped, in reset");
    #1000 check_reset("idle, sclk stopped, in reset");
    rst_n = 1'b1;
    #100 check_reset("idle, sclk stopped, released");
    idle(GAP);
    check_reset("idle, sclk stopped, clocked");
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
    check_reset("error set, sclk running, released");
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
    check_reset("mid-frame, sclk running, released");
    read("mid-frame, sclk running", 8'b0);

    // mid-frame, sclk stopped high
    set_modes();
    shift(8'b1011_0001, 2, samples);
    sdi = 1'b1;
    rise(sample);
    #200 rst_n = 1'b0;
    #100 check_reset("mid-frame, sclk stopped high, in reset");
    #1000 rst_n = 1'b1;
    #100 check_reset("mid-frame, sclk stopped high, released");
    fall();
    idle(GAP);
    check_reset("mid-frame, sclk stopped high, frame abandoned");
    read("mid-frame, sclk stopped high", 8'b0);

    // mid-frame, sclk stopped low, the rest of the frame clocked after reset
    set_modes();
    shift(8'b1010_0100, 5, samples);
    #500 rst_n = 1'b0;
    #100 check_reset("mid-frame, sclk stopped low, in reset");
    #500 rst_n = 1'b1;
    #100 check_reset("mid-frame, sclk stopped low, released");
    csn = 1'b0;
    for (int i = 5; i < 8; i++) begin
      sdi = i[0];
      cycle(sample);
    end
    idle(GAP);
    check("mid-frame, sclk stopped low, rest dropped", {sdo, mode_q, mode_i}, {1'b1, 3'b000, 3'b000});
    read("mid-frame, sclk stopped low, rest dropped", 8'b1000_0000);

    #1000;
    $display("reset test: %0d checks, %0d failed, %0d unknown outputs", checks, failures, unknown);
    $finish;
  end

endmodule
