`timescale 1ns / 1ps

// Self-checking testbench for jc_intfilt
module jc_intfilt_tb;

  localparam logic [17:0] CODE_MAX = '1;

  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               tdc_bit = 1'b0;
  logic [2:0]         gain_mantissa = 3'd7;
  logic [2:0]         gain_shift = 3'd2;
  logic               freeze = 1'b0;
  logic               preload = 1'b0;
  logic [17:0]        preload_code = '0;
  logic               jump = 1'b0;
  logic               jump_boost = 1'b1;
  logic signed [18:0] jump_step = '0;
  logic               boost_hold = 1'b0;
  logic [17:0]        code;
  logic [7:0]         dac;
  logic               boost;

  integer seed = 7411;

  jc_intfilt dut (.*);

  always #3.333 clk = ~clk;

  // Inputs change and outputs are read 1 ns after each rising edge.
  task automatic cycle();
    @(posedge clk);
    #1;
  endtask

  task automatic report(input string name, input int errors, input string detail);
    if (errors == 0) $display("PASS %s", name);
    else             $display("FAIL %s: %s (%0d bad cycles)", name, detail, errors);
  endtask

  task automatic load(input logic [17:0] value);
    preload      = 1'b1;
    preload_code = value;
    cycle();
    preload = 1'b0;
  endtask

  // code steps by exactly +-m*2^g each cycle
  task automatic ramp(input int m, input int g);
    int    errors;
    int    expected, previous;
    string detail, name;
    gain_mantissa = 3'(m);
    gain_shift    = 3'(g);
    expected      = m << g;
    freeze        = 1'b0;

    for (int direction = 1; direction >= -1; direction -= 2) begin
      errors = 0;
      detail = "";
      load(18'd100 << 10);
      tdc_bit = direction > 0;
      repeat (40) begin
        previous = code;
        cycle();
        if ($isunknown(code) || int'(code) - previous != direction * expected || boost !== 1'b0) begin
          if (errors == 0)
            detail = $sformatf("step %0d from %0d, expected %0d", int'(code) - previous, previous,
                               direction * expected);
          errors++;
        end
      end
      if (direction > 0) name = $sformatf("intfilt_ramp_up_m%0d_g%0d", m, g);
      else               name = $sformatf("intfilt_ramp_down_m%0d_g%0d", m, g);
      report(name, errors, detail);
    end
  endtask

  // dac stays from 1 below to 2 above the code's integer part, clipped to 0 and 255, and an
  // integer code after a preload reaches it exactly
  task automatic hold_dac(input logic [17:0] value, input string name);
    int    errors = 0;
    int    low, high;
    string detail = "";
    freeze = 1'b1;
    load(value);
    low  = value >> 10;
    high = low;
    if (value[9:0] != 0) begin
      low  = low == 0 ? 0 : low - 1;
      high = high >= 253 ? 255 : high + 2;
    end
    repeat (2) cycle();
    repeat (300) begin
      if ($isunknown(dac) || dac < low || dac > high) begin
        if (errors == 0)
          detail = $sformatf("code %0d.%04d/1024 gave dac %0d, expected %0d to %0d", value >> 10,
                             value[9:0], dac, low, high);
        errors++;
      end
      cycle();
    end
    report(name, errors, detail);
  endtask

  // From a preload on, the dac codes less the frozen code sum to less than one LSB at every
  // cycle, which holds from code 1 to 254 where nothing clips.
  task automatic mean_dac(input logic [17:0] value);
    int    errors = 0;
    int    error_sum = 0;
    string detail = "";
    freeze = 1'b1;
    load(value);
    repeat (4096) begin
      cycle();
      error_sum += $isunknown(dac) ? 1000000 : 1024 * int'(dac) - int'(value);
      if (error_sum >= 1024 || error_sum <= -1024) begin
        if (errors == 0)
          detail = $sformatf("error sum %0d/1024 LSB after dac %0d", error_sum, dac);
        errors++;
      end
    end
    report($sformatf("intfilt_mean_%0d_%0d", value >> 10, value[9:0]), errors, detail);
  endtask

  // In the guard codes the clipped dac still averages to within one LSB of the code.
  task automatic guard_mean(input logic [17:0] value);
    int sum = 0;
    freeze = 1'b1;
    load(value);
    repeat (2048) begin
      cycle();
      sum += $isunknown(dac) ? -1000000 : int'(dac);
    end
    report($sformatf("intfilt_guard_mean_%0d_%0d", value >> 10, value[9:0]),
           sum - 2 * int'(value) >= 2048 || 2 * int'(value) - sum >= 2048,
           $sformatf("2048 dac samples sum to %0d, code is %0d units", sum, value));
  endtask

  // Idle tone. The dac codes pass one pole of 8 cycles (the ladder's 3.2 MHz pole) and a
  // 15-cycle mean (100 ns), and the result must stay within 0.015 LSB of the code, about 28 kHz
  // at 1.9 MHz/LSB. A first-order requantizer gives 0.038 LSB at fraction 0.02 and 0.057 near
  // an integer.
  task automatic idle_tone(input logic [17:0] value, input logic [17:0] start, input string name);
    real   filtered, target, mean, worst = 0.0;
    real   history[15];
    int    errors = 0;
    freeze = 1'b1;
    load(start);
    repeat (200) cycle();
    if (value != start) begin
      jump      = 1'b1;
      jump_step = 19'(int'(value) - int'(start));
      cycle();
      jump = 1'b0;
    end
    target   = real'(value) / 1024.0;
    filtered = target;
    for (int index = 0; index < 4000; index++) begin
      cycle();
      if ($isunknown(dac)) errors++;
      filtered += (real'(dac) - filtered) / 8.0;
      history[index % 15] = filtered;
      if (index >= 100) begin
        mean = 0.0;
        foreach (history[slot]) mean += history[slot] / 15.0;
        if (mean - target > worst) worst = mean - target;
        if (target - mean > worst) worst = target - mean;
      end
    end
    if (worst > 0.015) errors++;
    report(name, errors, $sformatf("filtered 100 ns mean strayed %.4f LSB", worst));
  endtask

  // A jump in cycle 0 adds its step on top of the normal one. Cycles 1 to 75 step four times
  // harder, and cycle 76 is back to normal.
  task automatic boosted_jump(input int bit_value, input int size);
    int    errors = 0;
    int    base, previous, difference, expected, high_cycles = 0;
    string detail = "";
    freeze        = 1'b1;
    gain_mantissa = 3'd7;
    gain_shift    = 3'd2;
    base          = 28;
    repeat (80) cycle();
    load(18'd128 << 10);
    freeze  = 1'b0;
    tdc_bit = 1'(bit_value);

    for (int index = 0; index <= 80; index++) begin
      jump      = index == 0;
      jump_step = 19'(size);
      previous  = code;
      cycle();
      difference = int'(code) - previous;
      expected   = (bit_value != 0 ? 1 : -1) * base * (index >= 1 && index <= 75 ? 4 : 1);
      if (index == 0)
        expected += size;
      if (boost)
        high_cycles++;
      if ($isunknown(code) || difference != expected || boost !== (index <= 74)) begin
        if (errors == 0)
          detail = $sformatf("cycle %0d after the jump stepped %0d with boost %0b, expected %0d",
                             index, difference, boost, expected);
        errors++;
      end
    end

    jump = 1'b0;
    if (errors == 0 && high_cycles != 75) begin
      detail = $sformatf("boost high for %0d cycles", high_cycles);
      errors = 1;
    end
    if (size > 0) report($sformatf("intfilt_jump_up_bit%0d", bit_value), errors, detail);
    else          report($sformatf("intfilt_jump_down_bit%0d", bit_value), errors, detail);
  endtask

  initial begin
    int    errors;
    int    previous, expected;
    string detail;
    logic [17:0] values[$];

    #1 rst_n = 1'b0;
    #1;
    report("intfilt_reset", code !== 18'd128 << 10 || dac !== 8'd128 || boost !== 1'b0,
           $sformatf("code %0d, dac %0d, boost %0b", code, dac, boost));
    rst_n = 1'b1;
    cycle();

    // preload
    errors = 0;
    detail = "";
    values = '{18'd0, 18'd12345, CODE_MAX, (18'd128 << 10) + 18'd1, 18'd200000};
    foreach (values[index]) begin
      tdc_bit = index % 2;
      load(values[index]);
      if (code !== values[index]) begin
        if (errors == 0) detail = $sformatf("preload %0d gave %0d", values[index], code);
        errors++;
      end
    end
    report("intfilt_preload", errors, detail);

    // integration
    ramp(7, 2);
    ramp(5, 3);
    ramp(1, 0);
    ramp(7, 7);

    // saturation at zero and at the top
    freeze        = 1'b0;
    gain_mantissa = 3'd7;
    gain_shift    = 3'd7;
    for (int direction = -1; direction <= 1; direction += 2) begin
      errors = 0;
      detail = "";
      load(direction < 0 ? 18'd2000 : CODE_MAX - 18'd2000);
      tdc_bit = direction > 0;
      repeat (20) begin
        previous = code;
        cycle();
        expected = previous + direction * 896;
        if (expected < 0) expected = 0;
        if (expected > CODE_MAX) expected = CODE_MAX;
        if (code !== 18'(expected)) begin
          if (errors == 0) detail = $sformatf("%0d went to %0d, expected %0d", previous, code, expected);
          errors++;
        end
      end
      report(direction < 0 ? "intfilt_saturate_zero" : "intfilt_saturate_top", errors, detail);
    end

    freeze = 1'b1;
    load(18'd1000);
    jump      = 1'b1;
    jump_step = -19'sd262144;
    cycle();
    jump = 1'b0;
    report("intfilt_jump_saturate_zero", code !== 18'd0, $sformatf("1000 - 262144 gave %0d", code));
    load(18'd262000);
    jump      = 1'b1;
    jump_step = 19'sd262143;
    cycle();
    jump = 1'b0;
    report("intfilt_jump_saturate_top", code !== CODE_MAX, $sformatf("262000 + 262143 gave %0d", code));

    // requantizer range near both ends
    hold_dac(18'd250 << 10 | 18'd1023, "intfilt_dac_250_1023");
    hold_dac(18'd252 << 10 | 18'd1000, "intfilt_dac_252_1000");
    hold_dac(18'd254 << 10 | 18'd1023, "intfilt_dac_254_1023");
    hold_dac(18'd255 << 10, "intfilt_dac_255_0");
    hold_dac(18'd255 << 10 | 18'd1, "intfilt_dac_255_1");
    hold_dac(18'd255 << 10 | 18'd512, "intfilt_dac_255_512");
    hold_dac(CODE_MAX, "intfilt_dac_255_1023");
    hold_dac(18'd0, "intfilt_dac_0_0");
    hold_dac(18'd1, "intfilt_dac_0_1");
    hold_dac(18'd1023, "intfilt_dac_0_1023");
    hold_dac(18'd3 << 10 | 18'd7, "intfilt_dac_3_7");
    hold_dac(18'd4 << 10 | 18'd1023, "intfilt_dac_4_1023");

    // The ramps run into the rails with the largest step, so the residue is left large.
    for (int direction = -1; direction <= 1; direction += 2) begin
      errors = 0;
      detail = "";
      freeze        = 1'b0;
      gain_mantissa = 3'd7;
      gain_shift    = 3'd7;
      load(direction > 0 ? 18'd240 << 10 : 18'd15 << 10);
      tdc_bit = direction > 0;
      repeat (100) begin
        cycle();
        if ($isunknown(dac) || (direction > 0 && dac < 239) || (direction < 0 && dac > 16)) begin
          if (errors == 0) detail = $sformatf("dac %0d at code %0d", dac, code);
          errors++;
        end
      end
      report(direction > 0 ? "intfilt_dac_ramp_top" : "intfilt_dac_ramp_zero", errors, detail);
    end

    // requantizer mean
    mean_dac(18'd128 << 10);
    mean_dac((18'd128 << 10) + 18'd341);
    mean_dac((18'd128 << 10) + 18'd20);
    mean_dac(18'd17 << 10 | 18'd777);
    mean_dac(18'd1 << 10 | 18'd1);
    mean_dac(18'd1 << 10 | 18'd1023);
    mean_dac(18'd200 << 10 | 18'd512);
    mean_dac(18'd250 << 10 | 18'd1023);
    mean_dac(18'd253 << 10 | 18'd1023);
    mean_dac(18'd254 << 10);
    for (int index = 0; index < 4; index++)
      mean_dac(18'd1024 + 18'($unsigned($random(seed)) % (253 * 1024)));
    guard_mean(18'd0);
    guard_mean(18'd1);
    guard_mean(18'd512);
    guard_mean(18'd1023);
    guard_mean(18'd254 << 10 | 18'd1);
    guard_mean(18'd254 << 10 | 18'd1023);
    guard_mean(18'd255 << 10);
    guard_mean(18'd255 << 10 | 18'd512);
    guard_mean(CODE_MAX);

    // no slow tone near an integer, from a preload or from residues left by another code
    idle_tone((18'd128 << 10) + 18'd20, (18'd128 << 10) + 18'd20, "intfilt_tone_128_20");
    idle_tone((18'd128 << 10) + 18'd1, (18'd128 << 10) + 18'd1, "intfilt_tone_128_1");
    idle_tone((18'd128 << 10) + 18'd1003, (18'd128 << 10) + 18'd1003, "intfilt_tone_128_1003");
    idle_tone((18'd128 << 10) + 18'd1023, (18'd128 << 10) + 18'd1023, "intfilt_tone_128_1023");
    idle_tone(18'd128 << 10, (18'd128 << 10) + 18'd341, "intfilt_tone_128_0_after_341");
    idle_tone((18'd128 << 10) + 18'd20, (18'd128 << 10) + 18'd700, "intfilt_tone_128_20_after_700");

    // feed-forward jump and boost
    freeze        = 1'b1;
    gain_mantissa = 3'd7;
    gain_shift    = 3'd2;
    repeat (80) cycle();
    load(18'd128 << 10);
    jump      = 1'b1;
    jump_step = 19'sd3658;
    cycle();
    jump = 1'b0;
    report("intfilt_jump_add", code !== (18'd128 << 10) + 18'd3658 || boost !== 1'b1,
           $sformatf("131072 + 3658 gave %0d, boost %0b", code, boost));
    jump      = 1'b1;
    jump_step = -19'sd5000;
    cycle();
    jump = 1'b0;
    report("intfilt_jump_subtract", code !== (18'd128 << 10) - 18'd1342,
           $sformatf("134730 - 5000 gave %0d", code));

    boosted_jump(1, 3658);
    boosted_jump(0, -3658);
    boosted_jump(1, -3658);

    // a jump without boost steps the code only, and a held boost raises the gain while held
    errors = 0;
    freeze        = 1'b0;
    gain_mantissa = 3'd7;
    gain_shift    = 3'd2;
    tdc_bit       = 1'b1;
    repeat (80) cycle();
    load(18'd128 << 10);
    jump_boost = 1'b0;
    jump       = 1'b1;
    jump_step  = 19'sd3658;
    previous   = code;
    cycle();
    jump       = 1'b0;
    jump_boost = 1'b1;
    if (int'(code) - previous != 3658 + 28 || boost !== 1'b0) errors++;
    previous = code;
    cycle();
    if (int'(code) - previous != 28) errors++;
    report("intfilt_jump_without_boost", errors, $sformatf("boost %0b", boost));

    errors     = 0;
    boost_hold = 1'b1;
    repeat (100) begin
      previous = code;
      cycle();
      if (int'(code) - previous != 112 || boost !== 1'b1) errors++;
    end
    boost_hold = 1'b0;
    previous   = code;
    cycle();
    if (int'(code) - previous != 28 || boost !== 1'b0) errors++;
    report("intfilt_boost_hold", errors, "held boost did not give four times the step");

    // freeze
    errors = 0;
    freeze        = 1'b1;
    gain_mantissa = 3'd7;
    gain_shift    = 3'd7;
    load(18'd100 << 10);
    repeat (200) begin
      tdc_bit = $random(seed);
      cycle();
      if (code !== 18'd100 << 10) errors++;
    end
    report("intfilt_freeze", errors, $sformatf("code moved to %0d", code));

    $finish;
  end

  // watchdog
  initial begin
    repeat (200000) @(posedge clk);
    $display("FAIL intfilt_watchdog: bench did not finish in 200000 cycles");
    $finish;
  end

endmodule
