`timescale 1ns / 1ps

// Self-checking testbench for jc_lockdet
module jc_lockdet_tb;

  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               restart = 1'b0;
  logic               short = 1'b0;
  logic [17:0]        code = 18'd100 << 10;
  logic               tdc_bit = 1'b0;
  logic signed [18:0] ramp_window = '0;
  logic [17:0]        threshold = 18'd37;
  logic               window_done;
  logic [17:0]        mean;
  logic [2:0]         steady;
  logic               saturated;
  logic [2:0]         saturated_run;
  logic [6:0]         run;

  jc_lockdet dut (.*);

  always #3.333 clk = ~clk;

  `include "report.svh"

  int slope = 0;
  bit alternate = 1;

  // code ramps by slope units a cycle, the TDC bit alternates unless held
  always @(posedge clk) begin
    #1;
    code = 18'(int'(code) + slope);
    if (alternate)
      tdc_bit = ~tdc_bit;
  end

  task automatic begin_windows();
    @(posedge clk);
    #2 restart = 1'b1;
    @(posedge clk);
    #2 restart = 1'b0;
  endtask

  // the state after a number of windows
  task automatic windows(input int count);
    repeat (count) @(posedge window_done);
    #2;
  endtask

  initial begin
    int first, cycles;
    #1 rst_n = 1'b0;
    #1;
    report("lockdet_reset", steady !== '0 || saturated !== 1'b0 || window_done !== 1'b0 || run !== '0,
           $sformatf("steady %0d, saturated %0b", steady, saturated));
    rst_n = 1'b1;

    // a still code is steady from the second window on, and counts up to 3 in four windows
    begin_windows();
    windows(1);
    first = steady;
    windows(3);
    report("lockdet_still", first != 0 || steady != 3 || saturated || mean !== 18'd100 << 10,
           $sformatf("steady %0d then %0d, mean %0d", first, steady, mean));

    // window length: 128 cycles, 64 when short
    @(posedge window_done);
    cycles = 0;
    do begin @(posedge clk); #1 cycles++; end while (!window_done);
    report("lockdet_window_128", cycles != 128, $sformatf("%0d cycles", cycles));
    short = 1'b1;
    begin_windows();
    @(posedge window_done);
    cycles = 0;
    do begin @(posedge clk); #1 cycles++; end while (!window_done);
    report("lockdet_window_64", cycles != 64, $sformatf("%0d cycles", cycles));
    short = 1'b0;

    // A ramp of 1 unit a cycle moves the mean 128 a window: not steady at 37, steady once the
    // commanded ramp is given, and half of it is taken off for a short window.
    slope = 1;
    begin_windows();
    windows(4);
    report("lockdet_ramp_unmatched", steady != 0, $sformatf("steady %0d", steady));
    ramp_window = 19'sd128;
    begin_windows();
    windows(4);
    report("lockdet_ramp_removed", steady != 3, $sformatf("steady %0d", steady));
    short = 1'b1;
    begin_windows();
    windows(4);
    report("lockdet_ramp_removed_short", steady != 3, $sformatf("steady %0d", steady));
    short = 1'b0;
    ramp_window = -19'sd128;
    begin_windows();
    windows(3);
    report("lockdet_ramp_sign", steady != 0, $sformatf("steady %0d", steady));

    // A code ramping 28 % faster than commanded, as on a steeper part of the fine curve: the
    // window after the first is judged against the commanded ramp and misses at 16, and the
    // later ones against the move before. Twice as fast is never followed.
    threshold   = 18'd16;
    ramp_window = 19'sd100;
    begin_windows();
    windows(2);
    first = steady;
    windows(2);
    report("lockdet_ramp_local_slope", first != 0 || steady != 2, $sformatf("steady %0d then %0d", first, steady));
    ramp_window = 19'sd64;
    begin_windows();
    windows(4);
    report("lockdet_ramp_double", steady != 0, $sformatf("steady %0d", steady));
    threshold = 18'd37;
    slope       = 0;
    ramp_window = '0;

    // mean of a code toggling between two values
    code = 18'd50 << 10;
    slope = 0;
    fork
      forever @(posedge clk) #1 code = code == 18'd50 << 10 ? 18'd52 << 10 : 18'd50 << 10;
    join_none
    begin_windows();
    windows(2);
    disable fork;
    report("lockdet_mean", mean !== 18'd51 << 10, $sformatf("mean %0d", mean));

    // a TDC stuck at one runs the count to 127 and saturates every window
    alternate = 0;
    tdc_bit   = 1'b1;
    begin_windows();
    windows(5);
    report("lockdet_saturated", !saturated || saturated_run != 5 || run != 7'd127,
           $sformatf("saturated %0b, run of %0d windows, %0d bits", saturated, saturated_run, run));
    windows(3);
    report("lockdet_saturated_run_holds", saturated_run != 7, $sformatf("%0d", saturated_run));

    // 14 ones in 128 are saturated, 16 are not
    for (int ones = 7; ones <= 8; ones++) begin
      begin_windows();
      fork
        forever begin
          repeat (ones) begin @(posedge clk); #1 tdc_bit = 1'b1; end
          repeat (64 - ones) begin @(posedge clk); #1 tdc_bit = 1'b0; end
        end
      join_none
      windows(3);
      disable fork;
      report($sformatf("lockdet_ones_%0d", 2 * ones), saturated !== (ones == 7),
             $sformatf("saturated %0b", saturated));
    end
    alternate = 1;
    windows(2);
    report("lockdet_ones_64", saturated || saturated_run != 0, "alternating bits saturated");
    $finish;
  end

  // watchdog
  initial begin
    #200us;
    $display("FAIL lockdet_watchdog: bench did not finish");
    $finish;
  end

endmodule
