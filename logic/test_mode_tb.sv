`timescale 1ns / 1ps

module test_mode_tb;

  localparam real CLOCK_HZ = 13.0e6;
  localparam real PERIOD_NS = 1.0e9 / CLOCK_HZ;
  localparam real PI = 3.14159265358979;
  localparam int CASE_CYCLES = 800;
  localparam int TRIM_CYCLES = 2000;
  localparam int POWER_UP_CODE = 12;

  logic clk = 1'b0;
  logic rst_n;
  logic test_en = 1'b0;
  logic cmp_i = 1'b0;
  logic cmp_q = 1'b0;
  logic trim_en = 1'b0;
  logic trim_load = 1'b0;
  logic [4:0] trim_in = 5'd0;
  logic int1_reset, int2_reset, test_sel, dac_i, dac_q;
  logic [8:0] count;
  logic if_negative, done, timeout;
  logic [4:0] trim;
  logic trim_fail;

  test_mode dut (.*);

  always #(PERIOD_NS / 2.0) clk = ~clk;

  int checks = 0;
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

  // the drawn bank scales C by (33 + trim) / 45 (bank_gain 1), a dead one not at all (0)
  real bank_gain = 1.0;
  real later_sign = 1.0;
  int stuck_from = -1;
  int slips = 0;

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

  function automatic real ring_at_code(input logic [4:0] code);
    return ring_hz / (1.0 - bank_gain + bank_gain * (33.0 + code) / 45.0);
  endfunction

  // find the slip from the dac pattern, then drive the retimed decisions
  always @(posedge clk) begin
    sliding = test_sel && !int1_reset && int2_reset && (dac_i == dac_i_last) && since_slip < 0;
    dac_i_last <= dac_i;
    if (!test_sel) begin
      slips = 0;
    end else if (sliding) begin
      slips = slips + 1;
    end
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
    end else if (stuck || (stuck_from > 0 && slips >= stuck_from)) begin
      cmp_i = 1'b1;
      cmp_q = 1'b1;
    end else if (disturb && since_slip < 6) begin
      cmp_i = ~cmp_i;
      cmp_q = (since_slip % 3 == 0);
    end else begin
      real angle;
      real sign;
      angle = 2.0 * PI * ring_at_code(trim) * since_slip / CLOCK_HZ + ring_phase;
      sign = (slips > 1) ? later_sign : ring_sign;
      cmp_i = decide(angle, offset_i, since_slip);
      cmp_q = decide(angle - sign * PI / 2.0, offset_q, since_slip);
    end
  end

  // icarus 13 calls any concatenation unknown in $isunknown, so a reduction xor is used
  function automatic bit unknown(input logic [22:0] outputs);
    return (^outputs) === 1'bx;
  endfunction

  // no output may be unknown once reset has been asserted
  always @(negedge clk) begin
    if (reset_seen && unknown({int1_reset, int2_reset, test_sel, dac_i, dac_q, count,
                               if_negative, done, timeout, trim, trim_fail})) begin
      unknown_outputs = unknown_outputs + 1;
    end
  end

  // test_en and trim_en low, then the exit's eight reset cycles before the loop closes
  task automatic exit_test(input string label);
    int waited;
    @(negedge clk);
    test_en = 1'b0;
    trim_en = 1'b0;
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
  endtask

  task automatic check(input bit condition, input string what);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      $display("FAIL: %s (count %0d, if_negative %0b, done %0b, timeout %0b,", what, count,
               if_negative, done, timeout, " trim %0d, trim_fail %0b)", trim, trim_fail);
    end
  endtask

  task automatic reset_test();
    rst_n = 1'b0;
    #1;
    reset_seen = 1'b1;
    check(!unknown({int1_reset, int2_reset, test_sel, dac_i, dac_q, count, if_negative, done,
                    timeout, trim, trim_fail}), "outputs known in reset");
    check(int1_reset && int2_reset && !test_sel, "integrators reset and loop closed in reset");
    check(!done && !timeout && count == 0, "results idle in reset");
    check(trim == POWER_UP_CODE && !trim_fail, "power-up code in reset");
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

    exit_test(label);
    check(done == !comparator_stuck, {label, ": result held after exit"});
    repeat (4) @(negedge clk);
  endtask

  // round((33 + code) * 260 / count - 33) with halves up, clamped to the bank
  function automatic int law(input int measured, input int code);
    int numerator;
    numerator = 520 * (33 + code) - 65 * measured;
    if (numerator < 0) begin
      return 0;
    end
    return (numerator / (2 * measured) > 31) ? 31 : numerator / (2 * measured);
  endfunction

  function automatic bit in_range(input int value, input int low, input int high);
    return value >= low && value <= high;
  endfunction

  int trim_codes[3];
  int trim_counts[3];
  int measurements;
  int largest_count = 0;
  int smallest_count = 0;

  // zero crossings of I a quarter cycle after a clock edge, one of them 10.25 cycles after the
  // slip, so that the count is exact and the longest count still ends before the timeout
  function automatic real aligned_phase(input int cycles);
    return PI / 2.0 - 4.0 * PI * 10.25 / cycles;
  endfunction

  // the sign of the ringing turns after the first measurement, which alone sets if_negative
  task automatic ring_for(input int cycles, input real sign, input real gain);
    ring_hz = 2.0 * CLOCK_HZ / cycles;
    ring_sign = sign;
    later_sign = -sign;
    ring_phase = aligned_phase(cycles);
    bank_gain = gain;
    offset_i = 0.0;
    offset_q = 0.0;
    decay_cycles = 1.0e9;
    ripple = 0.0;
    stuck = 1'b0;
  endtask

  task automatic trim_sequence(input int cycles, input real sign, input real gain,
                               input string label, input bit quiet = 1'b0);
    int waited;
    int resets;
    int last;
    bit held;
    bit together;
    bit steady;
    ring_for(cycles, sign, gain);
    foreach (trim_codes[k]) begin
      trim_codes[k] = -1;
      trim_counts[k] = -1;
    end

    @(negedge clk);
    trim_en = 1'b1;
    test_en = 1'b1;
    measurements = 0;
    steady = 1'b1;
    waited = 0;
    while (!test_sel && waited < 10) begin
      @(negedge clk);
      waited++;
    end
    check(test_sel && int1_reset && int2_reset && !done && !timeout,
          {label, ": trim starts in reset"});
    held = 1'b1;
    resets = 1;
    together = dac_i == dac_q;
    waited = 0;

    // each release starts a measurement and each reset after one ends it
    while (!done && !timeout && waited < TRIM_CYCLES) begin
      @(negedge clk);
      waited++;
      if (test_sel && int1_reset) begin
        if (!held && measurements > 0) begin
          trim_counts[measurements-1] = count;
        end
        held = 1'b1;
        resets++;
        together &= dac_i == dac_q;
      end else if (held) begin
        check(resets == 8 && together, $sformatf(
              "%s: eight reset cycles with the dacs together before measurement %0d", label,
              measurements));
        if (measurements < 3) begin
          trim_codes[measurements] = trim;
        end
        measurements++;
        held = 1'b0;
        resets = 0;
        together = 1'b1;
      end else if (measurements > 0 && !done && !timeout) begin
        steady &= trim == trim_codes[measurements-1];
      end
    end
    if (done && measurements > 0 && measurements <= 3) begin
      trim_counts[measurements-1] = count;
    end

    check(done || timeout, {label, ": sequence ends"});
    check(steady, {label, ": code held through each measurement"});
    check(measurements >= 1 && measurements <= 3, $sformatf("%s: %0d measurements", label,
                                                            measurements));
    check(trim_codes[0] == POWER_UP_CODE, {label, ": first measurement at the power-up code"});
    for (int k = 1; k < measurements && k < 3; k++) begin
      check(trim_codes[k] == law(trim_counts[k-1], trim_codes[k-1]), $sformatf(
            "%s: code %0d after count %0d at code %0d", label, trim_codes[k], trim_counts[k-1],
            trim_codes[k-1]));
    end

    if (timeout) begin
      check(!done && trim_fail && trim == POWER_UP_CODE,
            {label, ": timeout restores the power-up code"});
    end else if (done) begin
      last = trim_counts[measurements-1];
      check(measurements == (in_range(trim_counts[1], 254, 266) ? 2 : 3), $sformatf(
            "%s: third measurement only when count1 %0d misses 260 by more than a step", label,
            trim_counts[1]));
      if (in_range(last, 253, 267)) begin
        check(!trim_fail && trim == trim_codes[measurements-1], {label, ": code kept"});
      end else begin
        check(trim_fail && trim == POWER_UP_CODE,
              {label, ": missed trim restores the power-up code"});
      end
      check(if_negative == (sign < 0.0), {label, ": sign of the if from the first measurement"});
    end
    if (!quiet) begin
      $display("%s: counts %0d %0d %0d, codes %0d %0d %0d,", label, trim_counts[0],
               trim_counts[1], trim_counts[2], trim_codes[0], trim_codes[1], trim_codes[2],
               " trim %0d, trim_fail %0b, done %0b, timeout %0b", trim, trim_fail, done, timeout);
    end
  endtask

  task automatic leave_test(input string label);
    logic [4:0] code;
    logic failed;
    logic ended;
    code = trim;
    failed = trim_fail;
    ended = done;
    exit_test(label);
    check(trim == code && trim_fail == failed && done == ended,
          {label, ": code and results held after exit"});
    repeat (4) @(negedge clk);
  endtask

  task automatic load_code(input logic [4:0] code);
    @(negedge clk);
    trim_in = code;
    trim_load = 1'b1;
    @(negedge clk);
    trim_load = 1'b0;
    trim_in = 5'(POWER_UP_CODE);
  endtask

  task automatic law_sweep(input real gain);
    for (int cycles = 16; cycles <= 510; cycles += 2) begin
      trim_sequence(cycles, (cycles % 4 == 0) ? 1.0 : -1.0, gain, $sformatf(
                    "sweep gain %0.1f count %0d", gain, cycles), 1'b1);
      if (measurements > 1 || done) begin
        check(trim_counts[0] == cycles, $sformatf("sweep count %0d measured exactly", cycles));
        largest_count = (cycles > largest_count) ? cycles : largest_count;
        smallest_count = (smallest_count == 0 || cycles < smallest_count) ? cycles : smallest_count;
      end
      leave_test($sformatf("sweep gain %0.1f count %0d", gain, cycles));
    end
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

    // trim at tt: 276 cycles at code 12, code 9 lands within a step
    trim_sequence(276, 1.0, 1.0, "trim tt");
    check(measurements == 2 && trim_codes[1] == 9 && trim_counts[0] == 276,
          "trim tt: codes 12, 9");
    check(done && !trim_fail && trim == 9, "trim tt: code 9 kept");
    leave_test("trim tt");

    // a bank that scales less than drawn needs the third measurement
    trim_sequence(320, -1.0, 0.8, "trim weak bank");
    check(measurements == 3 && trim_codes[1] == 4 && trim_codes[2] == 2,
          "trim weak bank: codes 12, 4, 2");
    check(done && !trim_fail && trim == 2, "trim weak bank: code 2 kept");
    leave_test("trim weak bank");

    // clamped codes that still miss 3 %
    trim_sequence(160, 1.0, 1.0, "trim clamped high");
    check(measurements == 3 && trim_codes[1] == 31 && trim_codes[2] == 31,
          "trim clamped high: codes 12, 31, 31");
    check(done && trim_fail && trim == POWER_UP_CODE, "trim clamped high: power-up code restored");
    leave_test("trim clamped high");
    trim_sequence(400, 1.0, 1.0, "trim clamped low");
    check(measurements == 3 && trim_codes[1] == 0 && trim_codes[2] == 0,
          "trim clamped low: codes 12, 0, 0");
    check(done && trim_fail && trim == POWER_UP_CODE, "trim clamped low: power-up code restored");
    leave_test("trim clamped low");

    // comparators stuck from the second measurement on
    stuck_from = 2;
    trim_sequence(276, 1.0, 1.0, "trim timeout");
    stuck_from = -1;
    check(measurements == 2 && timeout && !done, "trim timeout: timeout in the second measurement");
    check(trim_fail && trim == POWER_UP_CODE && count == 276,
          "trim timeout: power-up code, count0 kept");
    leave_test("trim timeout");

    // a stored code is loaded only while idle, and clears trim_fail
    check(trim_fail, "trim_fail set before a load");
    load_code(5'd7);
    check(trim == 7 && !trim_fail, "stored code 7 loaded");
    bank_gain = 0.0;
    @(negedge clk);
    test_en = 1'b1;
    repeat (30) @(negedge clk);
    trim_in = 5'd20;
    trim_load = 1'b1;
    @(negedge clk);
    trim_load = 1'b0;
    check(trim == 7, "no load during a test");
    test_en = 1'b0;
    repeat (20) @(negedge clk);
    measure(100.0e3, 1.0, 0.7, 0.0, 0.0, 1.0e9, 0.0, 1'b0, "plain test with a stored code");
    check(trim == 7 && !trim_fail, "plain test keeps the stored code");

    // finding 22: a stored 31 would put an ss_hot integrator past the timeout, so the trim starts
    // from 12 whatever is in force
    // trim_load is held high with 31 throughout, and must lose to the trim's own start
    load_code(5'd31);
    check(trim == 31, "stored code 31 loaded");
    trim_in = 5'd31;
    trim_load = 1'b1;
    trim_sequence(350, -1.0, 1.0, "trim from a stored 31");
    trim_load = 1'b0;
    trim_in = 5'(POWER_UP_CODE);
    check(trim_codes[0] == POWER_UP_CODE && trim_counts[0] == 350,
          "trim from a stored 31: count0 at code 12");
    check(measurements == 2 && done && !trim_fail && trim == 0,
          "trim from a stored 31: code 0 kept");
    leave_test("trim from a stored 31");

    // test_en falls in the second measurement, and the code in force stays
    ring_for(276, 1.0, 1.0);
    @(negedge clk);
    trim_en = 1'b1;
    test_en = 1'b1;
    for (int waited = 0; slips < 2 && waited < 1000; waited++) begin
      @(negedge clk);
    end
    repeat (20) @(negedge clk);
    check(slips == 2 && trim == 9 && !done, "trim abort: second measurement running at code 9");
    leave_test("trim abort");
    check(trim == 9 && !done && !timeout, "trim abort: code 9 in force");

    // every count the measurement can give, with the drawn bank, a weak one and a dead one
    law_sweep(1.0);
    law_sweep(0.8);
    law_sweep(0.0);
    bank_gain = 1.0;
    $display("law checked over counts %0d to %0d", smallest_count, largest_count);
    check(smallest_count == 16 && largest_count == 494, "sweep covers every count from 16 to 494");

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

    // reset in the middle of a trim from a stored code
    load_code(5'd25);
    @(negedge clk);
    trim_en = 1'b1;
    test_en = 1'b1;
    repeat (300) @(negedge clk);
    rst_n = 1'b0;
    #1;
    check(trim == POWER_UP_CODE && !trim_fail && !test_sel, "reset during a trim");
    test_en = 1'b0;
    trim_en = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check(!int1_reset && !int2_reset && !test_sel && trim == POWER_UP_CODE,
          "normal operation after a reset in a trim");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
