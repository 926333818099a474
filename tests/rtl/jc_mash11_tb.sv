`timescale 1ns / 1ps

// Self-checking testbench for jc_mash11
module jc_mash11_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [20:0] word = 21'd1878699;
  logic        integer_mode = 1'b0;
  logic [3:0]  p;
  logic signed [9:0] quant_phase;

  jc_mash11 dut (.*);

  always #3.1 clk = ~clk;

  task automatic cycle();
    @(posedge clk);
    #1;
  endtask

  `include "report.svh"

  // mean division over 3000 cycles, and its range
  task automatic fractional(input logic [20:0] value, input string name);
    int    sum = 0, lowest = 99, highest = 0, division;
    real   mean, target;
    word         = value;
    integer_mode = 1'b0;
    repeat (2) cycle();
    repeat (3000) begin
      division = $isunknown(p) ? -100 : 16 + int'(p);
      sum += division;
      if (division < lowest)  lowest = division;
      if (division > highest) highest = division;
      cycle();
    end
    mean   = sum / 3000.0;
    target = value / 65536.0;
    report({name, "_mean"}, mean - target > 1.0e-3 || target - mean > 1.0e-3,
           $sformatf("mean division %.6f, word %.6f", mean, target));
    report({name, "_range"}, lowest < 27 || highest > 31,
           $sformatf("division from %0d to %0d", lowest, highest));
  endtask

  task automatic integer_hold(input logic [20:0] value, input string name);
    int    errors = 0;
    int    expected;
    string detail = "";
    expected     = int'(value >> 16) - 16;
    word         = value;
    integer_mode = 1'b1;
    cycle();
    repeat (200) begin
      if (p !== 4'(expected) && errors++ == 0)
        detail = $sformatf("p %0d in integer mode, expected %0d", p, expected);
      cycle();
    end
    report(name, errors, detail);
  endtask

  // From reset, quant_phase after each falling edge is the division's error summed so far, truncated
  // to 2^-8 periods, so it lies up to 1/256 above the exact sum. Integer mode holds it at zero.
  task automatic phase_sum(input logic [20:0] value, input logic integer_run, input string name);
    int    errors = 0;
    real   fraction, error_sum = 0.0, reading;
    string detail = "";
    fraction = integer_run ? 0.0 : value[15:0] / 65536.0;
    @(posedge clk);
    #1;
    rst_n        = 1'b0;
    word         = value;
    integer_mode = integer_run;
    #1;
    rst_n = 1'b1;
    repeat (1000) begin
      cycle();
      error_sum += ($isunknown(p) ? 100.0 : int'(p) + 16 - int'(value[20:16])) - fraction;
      @(negedge clk);
      #0.5;
      reading = $isunknown(quant_phase) ? 100.0 : quant_phase / 256.0;
      if ((reading < error_sum - 1.0e-6 || reading > error_sum + 1.0 / 256 + 1.0e-6) && errors++ == 0)
        detail = $sformatf("quant_phase %.5f for an error sum of %.5f", reading, error_sum);
    end
    report(name, errors, detail);
  endtask

  // From reset the error of the division, summed twice, is minus the second accumulator over
  // 2^16, so it stays in (-1, 0]. A first-order modulator would drift away linearly.
  task automatic shaping(input logic [20:0] value, input string name);
    int    errors = 0;
    real   fraction, first_sum = 0.0, second_sum = 0.0;
    string detail = "";
    fraction = value[15:0] / 65536.0;
    @(posedge clk);
    #1;
    rst_n        = 1'b0;
    word         = value;
    integer_mode = 1'b0;
    #1;
    rst_n = 1'b1;
    repeat (3000) begin
      cycle();
      first_sum  += ($isunknown(p) ? 100.0 : int'(p) + 16 - int'(value[20:16])) - fraction;
      second_sum += first_sum;
      if ((second_sum > 1.0e-6 || second_sum < -1.000001) && errors++ == 0)
        detail = $sformatf("double sum of the error reached %.4f", second_sum);
    end
    report(name, errors, detail);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1;
    report("mash_reset", p !== 4'd0, $sformatf("p %0d", p));
    rst_n = 1'b1;

    // 28 + 2/3, 29 + 1/3, 28, 28.7 and 28 + 2^-16, in one run as the loop changes them
    fractional(21'd1878699, "mash_28_667");
    fractional(21'd1922389, "mash_29_333");
    fractional(21'd1835008, "mash_28_000");
    fractional(21'd1880883, "mash_28_700");
    fractional(21'd1835009, "mash_28_0000153");

    // integer mode
    integer_hold(21'd1878699, "mash_integer_28");
    integer_hold(21'd1922389, "mash_integer_29");
    integer_hold(21'd1835008, "mash_integer_28_000");
    fractional(21'd1878699, "mash_after_integer");

    // noise shaping
    shaping(21'd1878699, "mash_shaping_28_667");
    shaping(21'd1880883, "mash_shaping_28_700");
    shaping(21'd1922389, "mash_shaping_29_333");

    // quantization phase
    phase_sum(21'd1878699, 1'b0, "mash_phase_28_667");
    phase_sum(21'd1880883, 1'b0, "mash_phase_28_700");
    phase_sum(21'd1835009, 1'b0, "mash_phase_28_0000153");
    phase_sum(21'd1880883, 1'b1, "mash_phase_integer");

    $finish;
  end

  // watchdog
  initial begin
    repeat (40000) @(posedge clk);
    $display("FAIL mash_watchdog: bench did not finish in 40000 cycles");
    $finish;
  end

endmodule
