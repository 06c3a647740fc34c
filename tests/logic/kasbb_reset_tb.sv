`timescale 1ns / 1ps

module kasbb_reset_tb;

  localparam int HALF = 50;
  // csn and sdi change this long after the falling edge of sclk, and start and
  // rst_n in the tuner cases this long after the rising edge of clk
  localparam int SKEW = 10;
  localparam int GAP = 4;
  localparam realtime TICK = 62.5;
  localparam int LIMIT = 200;
  localparam int SYNC = 2;
  // periods from the start of a calibration to done
  localparam int CALIBRATION = 140;
  // the comparator below keeps every trial code up to this one
  localparam logic [5:0] TUNED = 6'd22;

  localparam logic [5:0] FORCED = 6'd45;
  localparam logic [5:0] EARLIER = 6'd17;

  // outputs of both modules as {restart_ack, en, charge, latch, trial, code, result, done,
  // range, force_on, force_code, force_toggle, restart, sdo, mode_q, mode_i}; the groups
  // below leave restart_ack out
  typedef logic [39:0] outputs_t;
  localparam outputs_t EVERY = '1;
  localparam outputs_t CONTROLLER = {23'h0, 16'hffff};
  localparam outputs_t TUNER = {23'h7fffff, 16'h0};
  localparam outputs_t TRIAL = {3'b0, 6'h3f, 14'h0, 16'h0};
  localparam outputs_t CODE = {9'h0, 6'h3f, 8'h0, 16'h0};
  localparam outputs_t FORCE = {23'h0, 8'hff, 8'h0};
  localparam outputs_t RESET = {3'b000, 6'b100000, 6'b100000, 6'b100000, 2'b00, 16'h0};
  localparam outputs_t CALIBRATING = {3'b100, 6'b100000, 6'b100000, 6'b100000, 2'b00, 16'h0};
  localparam outputs_t CALIBRATED = {3'b000, TUNED, TUNED, TUNED, 2'b10, 16'h0};

  // tuner resets with start in its flops, in settle, first charge, latch, decision, discharge,
  // last decision and after done
  int offsets [18] = '{-2, -1, 0, 6, 11, 12, 13, 27, 28, 29, 30, 31, 33, 34, 80, 139, 140, 143};

  logic       rst_n, sclk, csn, sdi;
  logic       sdo;
  logic [2:0] mode_i, mode_q;
  logic       clk, start, cmp;
  logic       en, charge, latch, done, range;
  logic [5:0] trial, code, result;
  logic       force_on, force_toggle, restart, restart_ack;
  logic [5:0] force_code;

  kasbb_testctl controller (
    .rst_n, .sclk, .csn, .sdi, .sdo, .mode_i, .mode_q, .code(result), .done, .restart_ack,
    .force_on, .force_code, .force_toggle, .restart
  );

  kasbb_rctune tuner (
    .clk, .rst_n, .start, .cmp, .force_on, .force_code, .force_toggle, .restart, .restart_ack,
    .en, .charge, .latch, .trial, .code, .result, .done, .range
  );

  wire outputs_t outputs = {
    restart_ack, en, charge, latch, trial, code, result, done, range,
    force_on, force_code, force_toggle, restart, sdo, mode_q, mode_i
  };

  // second copies, held in reset from time zero with their clocks stopped
  logic       held_rst_n;
  logic       held_sdo;
  logic [2:0] held_mode_i, held_mode_q;
  logic       held_en, held_charge, held_latch, held_done, held_range;
  logic [5:0] held_trial, held_code, held_result;
  logic       held_force_on, held_force_toggle, held_restart, held_restart_ack;
  logic [5:0] held_force_code;

  kasbb_testctl held_controller (
    .rst_n(held_rst_n), .sclk(1'b0), .csn(1'b1), .sdi(1'b0),
    .sdo(held_sdo), .mode_i(held_mode_i), .mode_q(held_mode_q), .code(held_result), .done(held_done),
    .restart_ack(held_restart_ack), .force_on(held_force_on), .force_code(held_force_code), .force_toggle(held_force_toggle),
    .restart(held_restart)
  );

  kasbb_rctune held_tuner (
    .clk(1'b0), .rst_n(held_rst_n), .start(1'b0), .cmp(1'b0),
    .force_on(held_force_on), .force_code(held_force_code), .force_toggle(held_force_toggle),
    .restart(held_restart), .restart_ack(held_restart_ack),
    .en(held_en), .charge(held_charge), .latch(held_latch), .trial(held_trial), .code(held_code),
    .result(held_result), .done(held_done), .range(held_range)
  );

  wire outputs_t held_outputs = {
    held_restart_ack, held_en, held_charge, held_latch, held_trial, held_code, held_result, held_done, held_range,
    held_force_on, held_force_code, held_force_toggle, held_restart, held_sdo, held_mode_q, held_mode_i
  };

  // tuner clock, stopped low while clock_on is low
  logic clock_on = 1'b1;

  initial clk = 1'b0;
  always #(TICK / 2) clk = clock_on && !clk;

  // replica and comparator, answering 20 ns after latch rises
  initial cmp = 1'b0;
  always @(posedge latch) cmp <= #20 (trial <= TUNED);

  // calibrations begun, counted from a release
  int runs = 0;
  always @(posedge en) runs++;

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

  task automatic check_count(string label, int actual, int expected);
    checks++;
    if (actual != expected) begin
      failures++;
      $display("reset test: %s at %0t: expected %0d, got %0d", label, $time, expected, actual);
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
    check(label, outputs, {32'h0, expected}, CONTROLLER);
  endtask

  // the force word on both sides of the crossing
  task automatic check_forced(string label, logic [5:0] forced_code, logic toggle);
    check({label, ", force outputs"}, outputs, {23'h0, 1'b1, forced_code, toggle, 8'h0}, FORCE);
    check({label, ", code"}, outputs, {9'h0, forced_code, 24'h0}, CODE);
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

  // bits first to last of a frame of up to 16 bits, left aligned
  task automatic clock_in(logic [15:0] bits, int first, int last);
    logic sample;
    csn = 1'b0;
    for (int i = first; i < last; i++) begin
      sdi = bits[15 - i];
      cycle(sample);
    end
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

  task automatic send_force(logic [5:0] forced_code);
    clock_in({8'b1010_1010, 2'b00, forced_code}, 0, 16);
    idle(GAP);
  endtask

  // a read frame, then the tuning view it selects
  task automatic poll(string label, logic [7:0] expected);
    send(8'b1010_1000);
    read(label, expected);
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
    runs = 0;
    tick(SYNC);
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

  // one whole calibration from the edge that follow_release ends on
  task automatic await_calibration(string label);
    int count = 0;
    while (done !== 1'b1 && count < LIMIT) begin
      tick(1);
      count++;
    end
    check_count({label, ", periods to done"}, count, CALIBRATION);
    await_done(label);
  endtask

  // after a release the tuner runs exactly one calibration, and the tuning view follows it
  task automatic after_release(string label);
    poll({label, ", polled while calibrating"}, 8'b0);
    await_done(label);
    poll({label, ", polled after done"}, {2'b01, TUNED});
    check_count({label, ", calibrations since release"}, runs, 1);
  endtask

  // rst_n rises in a cycle of sclk, and one calibration follows
  task automatic release_in_cycle(string label);
    runs = 0;
    reset_in_cycle(1'b1);
    idle(GAP);
    check_controller_reset({label, ", released"});
    after_release(label);
  endtask

  // rst_n falls while bit split is clocked in, and the rest of the frame is clocked in reset
  task automatic reset_in_frame(string label, logic [15:0] bits, int length, int split);
    clock_in(bits, 0, split);
    fork
      clock_in(bits, split, split + 1);
      #15 rst_n = 1'b0;
    join
    check_reset({label, ", in reset"});
    clock_in(bits, split + 1, length);
    idle(1);
    check_reset({label, ", in reset, frame ended"});
    release_in_cycle(label);
  endtask

  // rst_n falls a number of sclk cycles after a restart frame applies, and with none
  // the restart toggle is still in the tuner's flops
  task automatic reset_after_restart(string label, int cycles);
    send_force(EARLIER);
    clock_in({8'b1010_1001, 8'h0}, 0, 8);
    idle(SYNC + 1 + cycles);
    reset_in_cycle(1'b0);
    idle(1);
    check_reset({label, ", in reset"});
    release_in_cycle(label);
  endtask

  task automatic reset_tuner(int offset);
    string label;
    label = $sformatf("tuner reset %0d periods into a calibration", offset);
    pulse_start();
    tick(SYNC + offset);
    rst_n = 1'b0;
    #1 check_reset({label, ", at once"});
    tick(3);
    check_reset({label, ", in reset"});
    rst_n = 1'b1;
    follow_release(label);
    await_calibration(label);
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
    send(8'b1010_1100);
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

    // tuning frames cut by rst_n, with a force applied before each
    await_done("tuning frames, before");
    send_force(EARLIER);
    tick(SYNC + 1);
    check_forced("tuning frames, forced before", EARLIER, 1'b1);
    reset_in_frame("restart frame, reset after 4 bits", {8'b1010_1001, 8'h0}, 8, 4);
    send_force(EARLIER);
    reset_in_frame("force frame, reset in the first byte", {8'b1010_1010, 2'b00, FORCED}, 16, 4);
    send_force(EARLIER);
    reset_in_frame("force frame, reset in the second byte", {8'b1010_1010, 2'b00, FORCED}, 16, 12);
    send_force(EARLIER);
    reset_in_frame("release frame, reset after 4 bits", {8'b1010_1011, 8'h0}, 8, 4);

    // force frame cut in its second byte by rst_n with sclk stopped low, the rest clocked after release
    send_force(EARLIER);
    clock_in({8'b1010_1010, 2'b00, FORCED}, 0, 12);
    #500 rst_n = 1'b0;
    #100 check_reset("force frame, sclk stopped low, in reset");
    runs = 0;
    #500 rst_n = 1'b1;
    #100 check_controller_reset("force frame, sclk stopped low, released");
    clock_in({8'b1010_1010, 2'b00, FORCED}, 12, 16);
    idle(GAP);
    check_controller("force frame, sclk stopped low, rest dropped", {1'b1, 3'b000, 3'b000});
    after_release("force frame, sclk stopped low, rest dropped");

    // restart applied, then rst_n while its toggle crosses and while its calibration runs
    reset_after_restart("restart toggle crossing, reset", 0);
    reset_after_restart("restart calibration running, reset", 20);

    // rst_n while forced and idle, sclk stopped
    send_force(FORCED);
    tick(SYNC + 1);
    check_forced("forced and idle", FORCED, 1'b1);
    read("forced and idle, mode view", {2'b01, 3'b000, 3'b000});
    poll("forced and idle, tuning view", {2'b01, FORCED});
    tick(1);
    rst_n = 1'b0;
    #1 check_reset("forced and idle, reset at once");
    tick(3);
    check_reset("forced and idle, in reset");
    rst_n = 1'b1;
    follow_release("forced and idle");
    await_calibration("forced and idle");
    check_count("forced and idle, calibrations since release", runs, 1);
    read("forced and idle, mode view after release", 8'b0);

    // rst_n while forced, in the calibration of a restart
    send_force(FORCED);
    send(8'b1010_1001);
    tick(40);
    check_forced("forced in a restart", FORCED, 1'b1);
    check("forced in a restart, calibrating", outputs, {3'b100, 36'h0}, {3'b100, 36'h0});
    rst_n = 1'b0;
    #1 check_reset("forced in a restart, reset at once");
    tick(3);
    check_reset("forced in a restart, in reset");
    rst_n = 1'b1;
    follow_release("forced in a restart");
    await_calibration("forced in a restart");
    check_count("forced in a restart, calibrations since release", runs, 1);
    poll("forced in a restart, after release", {2'b01, TUNED});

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
    await_calibration("tuner, clk restarted");

    #1000;
    $display("reset test: %0d checks, %0d failed, %0d unknown outputs", checks, failures, unknown);
    $finish;
  end

endmodule
