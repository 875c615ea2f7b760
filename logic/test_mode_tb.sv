`timescale 1ns / 1ps

module test_mode_tb;

  localparam real CLOCK_HZ = 13.0e6;
  localparam real PERIOD_NS = 1.0e9 / CLOCK_HZ;
  localparam real PI = 3.14159265358979;
  localparam int CASE_CYCLES = 800;

  logic clk = 1'b0;
  logic rst_n;
  logic test_en = 1'b0;
  logic cmp_i = 1'b0;
  logic cmp_q = 1'b0;
  logic int1_reset, int2_reset, test_sel, dac_i, dac_q;
  logic [8:0] count;
  logic if_negative, done, timeout;

  test_mode dut (.*);

  always #(PERIOD_NS / 2.0) clk = ~clk;

  int failures = 0;
  int unknown_outputs = 0;
  bit reset_seen = 1'b0;

  // ringing of the first integrator as the comparators see it
  real ring_hz = 100.0e3;
  real ring_sign = 1.0;
  real ring_phase = 0.0;
  real offset_i = 0.0;
  real offset_q = 0.0;
  real decay_cycles = 1.0e9;
  real ripple = 0.0;
  real dither = 0.0;
  bit stuck = 1'b0;
  bit disturb = 1'b1;

  int since_slip = -1;
  logic dac_i_last;
  logic sliding;

  function automatic logic decide(real angle, real offset, int cycle);
    real level;
    level = $exp(-cycle / decay_cycles) * $cos(angle) - offset;
    level = level + ((cycle % 2 == 0) ? ripple : -ripple);
    // a comparator that is unsure within +-dither of its threshold answers at random
    if (level < dither && level > -dither) begin
      level = (((longint'(cycle) * 64'd2654435761) >> 17) & 1) ? dither : -dither;
    end
    return level > 0.0;
  endfunction

  // find the slip from the dac pattern, then drive the retimed decisions
  always @(posedge clk) begin
    sliding = test_sel && !int1_reset && int2_reset && (dac_i == dac_i_last) && since_slip < 0;
    dac_i_last <= dac_i;
    if (!test_sel || int1_reset) begin
      since_slip = -1;
    end else if (sliding) begin
      since_slip = 0;
    end else if (since_slip >= 0) begin
      since_slip = since_slip + 1;
    end

    #2;
    if (since_slip < 0) begin
      cmp_i = dac_i;
      cmp_q = dac_q;
    end else if (stuck) begin
      cmp_i = 1'b1;
      cmp_q = 1'b1;
    end else if (disturb && since_slip < 6) begin
      cmp_i = ~cmp_i;
      cmp_q = (since_slip % 3 == 0);
    end else begin
      real angle;
      angle = 2.0 * PI * ring_hz * since_slip / CLOCK_HZ + ring_phase;
      cmp_i = decide(angle, offset_i, since_slip);
      cmp_q = decide(angle - ring_sign * PI / 2.0, offset_q, since_slip);
    end
  end

  // icarus 13 calls any concatenation unknown in $isunknown, so a reduction xor is used
  function automatic bit unknown(input logic [16:0] outputs);
    return (^outputs) === 1'bx;
  endfunction

  // no output may be unknown once reset has been asserted
  always @(negedge clk) begin
    if (reset_seen && unknown({int1_reset, int2_reset, test_sel, dac_i, dac_q, count,
                               if_negative, done, timeout})) begin
      unknown_outputs = unknown_outputs + 1;
    end
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures = failures + 1;
      $display("FAIL: %s (count %0d, if_negative %0b, done %0b, timeout %0b)", what, count,
               if_negative, done, timeout);
    end
  endtask

  task automatic reset_test();
    rst_n = 1'b0;
    #1;
    reset_seen = 1'b1;
    check(!unknown({int1_reset, int2_reset, test_sel, dac_i, dac_q, count, if_negative, done,
                    timeout}), "outputs known in reset");
    check(int1_reset && int2_reset && !test_sel, "integrators reset and loop closed in reset");
    check(!done && !timeout && count == 0, "results idle in reset");
    repeat (3) @(posedge clk);
    #5 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #5;
    check(!int1_reset && !int2_reset && !test_sel, "normal operation after reset");
  endtask

  task automatic measure(input real frequency, input real sign, input real phase,
                         input real i_offset, input real q_offset, input real decay,
                         input real dac_ripple, input bit comparator_stuck, input string label);
    int waited;
    int expected;
    int slack;
    int entry_resets;
    ring_hz = frequency;
    ring_sign = sign;
    ring_phase = phase;
    offset_i = i_offset;
    offset_q = q_offset;
    decay_cycles = decay;
    ripple = dac_ripple;
    stuck = comparator_stuck;

    @(negedge clk);
    test_en = 1'b1;
    waited = 0;
    while (!test_sel && waited < 10) begin
      @(negedge clk);
      waited++;
    end
    check(test_sel && int1_reset && int2_reset, {label, ": test starts in reset"});
    entry_resets = 0;
    while (int1_reset && entry_resets < 20) begin
      check(dac_i == dac_q, {label, ": dacs alternate together before the slip"});
      @(negedge clk);
      entry_resets++;
    end
    check(entry_resets == 8, {label, ": eight reset cycles on entry"});
    check(int2_reset && test_sel, {label, ": integrator 2 held while ringing"});

    waited = 0;
    while (!done && !timeout && waited < CASE_CYCLES) begin
      @(negedge clk);
      waited++;
    end

    expected = $rtoi(2.0 * CLOCK_HZ / frequency + 0.5);
    slack = 2;
    if (comparator_stuck) begin
      check(timeout && !done, {label, ": timeout"});
      check(waited <= 520, {label, ": timeout within 511 cycles of the slip"});
    end else begin
      check(done && !timeout, {label, ": done"});
      // a comparator that dithers over about two samples at each crossing can move the
      // confirmed flips at the two ends of the count by up to two samples against each other
      slack = (dither > 0.0) ? 6 : 2;
      check(count >= expected - slack && count <= expected + slack, $sformatf(
            "%s: count within %0d cycles of %0d", label, slack, expected));
      check(if_negative == (sign < 0.0), {label, ": sign of the if"});
    end
    $display("%s: count %0d (ideal %0d), if_negative %0b, done %0b, timeout %0b", label, count,
             expected, if_negative, done, timeout);

    @(negedge clk);
    test_en = 1'b0;
    waited = 0;
    while (!int1_reset && waited < 10) begin
      @(negedge clk);
      waited++;
    end
    waited = 0;
    while (test_sel && waited < 20) begin
      check(int1_reset && int2_reset, {label, ": both integrators reset on exit"});
      @(negedge clk);
      waited++;
    end
    check(!int1_reset && !int2_reset && !test_sel, {label, ": loop closed after exit"});
    check(waited == 8, {label, ": eight reset cycles on exit"});
    check(done == !comparator_stuck, {label, ": result held after exit"});
    repeat (4) @(negedge clk);
  endtask

  real frequencies[3] = '{75.0e3, 100.0e3, 137.0e3};

  initial begin
    reset_test();

    foreach (frequencies[index]) begin
      for (int sign = 0; sign < 2; sign++) begin
        for (int slip = 0; slip < 2; slip++) begin
          measure(frequencies[index], sign ? -1.0 : 1.0, slip ? PI : 0.3, 0.0, 0.0, 1.0e9, 0.0,
                  1'b0, $sformatf("%0.0f kHz %s slip %0d", frequencies[index] / 1.0e3,
                                  sign ? "negative" : "positive", slip));
        end
      end
    end

    // comparator offsets move the duty cycle, not the low-interval midpoints
    measure(100.0e3, 1.0, 1.0, 0.5, -0.5, 1.0e9, 0.0, 1'b0, "offset positive");
    measure(100.0e3, -1.0, 1.0, 0.5, -0.5, 1.0e9, 0.0, 1'b0, "offset negative");
    measure(75.0e3, -1.0, 2.0, -0.6, 0.6, 1.0e9, 0.0, 1'b0, "offset 75 kHz negative");
    measure(137.0e3, 1.0, 4.0, 0.6, 0.6, 1.0e9, 0.0, 1'b0, "offset 137 kHz positive");

    // a comparator that dithers near each zero crossing
    dither = 0.1;
    measure(100.0e3, 1.0, 0.7, 0.0, 0.0, 1.0e9, 0.0, 1'b0, "dither positive");
    measure(82.0e3, -1.0, 1.3, 0.1, -0.1, 1.0e9, 0.0, 1'b0, "dither negative");
    dither = 0.0;

    // alternating dac ripple with a decaying ring
    measure(100.0e3, 1.0, 0.7, 0.05, 0.0, 2000.0, 0.1, 1'b0, "ripple positive");
    measure(100.0e3, -1.0, 0.7, 0.0, 0.05, 2000.0, 0.1, 1'b0, "ripple negative");

    measure(100.0e3, 1.0, 0.0, 0.0, 0.0, 1.0e9, 0.0, 1'b1, "stuck comparator");

    // reset in the middle of a measurement
    @(negedge clk);
    test_en = 1'b1;
    repeat (40) @(negedge clk);
    rst_n = 1'b0;
    #1;
    check(int1_reset && int2_reset && !test_sel && !done && !timeout, "reset during a test");
    test_en = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check(!int1_reset && !int2_reset && !test_sel, "normal operation after a reset in a test");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
