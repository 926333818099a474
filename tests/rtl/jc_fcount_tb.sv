`timescale 1ps / 100fs

// Self-checking testbench for jc_fcount
module jc_fcount_tb;

  logic       clk_div = 1'b0;
  logic       div_rst_n = 1'b1;
  logic       clk_ref = 1'b0;
  logic       ref_rst_n = 1'b1;
  logic       start = 1'b0;
  logic [8:0] window = 9'd64;
  logic       done;
  logic [9:0] count;

  integer seed = 3301;
  real    half_period = 3105.5;

  jc_fcount dut (.*);

  always #3333.3335 clk_ref = ~clk_ref;

  initial begin
    #($unsigned($random(seed)) % 5000 + 0.5);
    forever #(half_period) clk_div = ~clk_div;
  end

  `include "report.svh"

  // Every count must be within one of W * f_div / f_ref, and the mean over many windows close to it.
  task automatic windows(input real frequency, input int cycles, input string name);
    int    errors = 0, reading;
    real   expected, sum = 0.0;
    string detail = "";
    half_period = 0.5e12 / frequency;
    expected    = cycles * frequency / 150.0e6;
    window      = 9'(cycles);
    repeat (40) begin
      repeat ($unsigned($random(seed)) % 7 + 1) @(posedge clk_ref);
      #100 start = 1'b1;
      @(posedge clk_ref);
      #100 start = 1'b0;
      @(posedge done);
      #100;
      reading = int'(count);
      sum += reading;
      if ($isunknown(count) || reading < expected - 1.0 || reading > expected + 1.0) begin
        if (errors++ == 0)
          detail = $sformatf("count %0d, expected %.2f", reading, expected);
      end
    end
    if (errors == 0 && (sum / 40 - expected > 0.5 || expected - sum / 40 > 0.5)) begin
      detail = $sformatf("mean %.2f, expected %.2f", sum / 40, expected);
      errors = 1;
    end
    report(name, errors, detail);
  endtask

  initial begin
    #1000;
    div_rst_n = 1'b0;
    ref_rst_n = 1'b0;
    #1000;
    report("fcount_reset", count !== '0 || done !== 1'b0, $sformatf("count %0d", count));
    div_rst_n = 1'b1;
    ref_rst_n = 1'b1;

    // integer division 28 and 29 of 4.0 to 4.7 GHz, and the 182 MHz limit
    windows(4.0e9 / 29, 64, "fcount_137m9_64");
    windows(4.7e9 / 28, 64, "fcount_167m9_64");
    windows(4.3e9 / 28, 128, "fcount_153m6_128");
    windows(4.0e9 / 29, 256, "fcount_137m9_256");
    windows(4.7e9 / 28, 256, "fcount_167m9_256");
    windows(182.0e6, 256, "fcount_182m_256");
    $finish;
  end

  // watchdog
  initial begin
    #2ms;
    $display("FAIL fcount_watchdog: bench did not finish");
    $finish;
  end

endmodule
