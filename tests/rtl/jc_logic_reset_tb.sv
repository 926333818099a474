`timescale 1ps / 1fs

// Reset test of jc_logic: no output bit may be x or z in the cycles after any reset release
module jc_logic_reset_tb;

  localparam int SAMPLES = 400;

  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        rst_n = 1'b1;
  logic [4:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0;
  logic        re = 1'b0;
  logic [15:0] rdata;
  logic        tdc_bit = 1'b0;
  logic        en_bias, en_ldo, en_vco, en_pump;
  logic [3:0]  band;
  logic [2:0]  icp;
  logic [7:0]  dac;
  logic [3:0]  p;
  logic [6:0]  cancel;
  logic        locked, cal_fail;

  integer seed = 20931;
  int     unknowns = 0;
  int     failures = 0;
  bit     bus_random = 0;

  jc_logic dut (.*);

  `include "jc_loop_model.svh"

  // random reads on the bus, with wdata moving but we low
  always @(posedge clk_ref) begin
    #1000;
    if (bus_random) begin
      addr  = 5'($random(seed));
      wdata = 16'($random(seed));
      re    = 1'($random(seed));
    end
  end

  task automatic write(input logic [4:0] address, input logic [15:0] value);
    bus_random = 0;
    @(posedge clk_ref);
    #1000;
    addr  = address;
    wdata = value;
    we    = 1'b1;
    @(posedge clk_ref);
    #1000;
    we         = 1'b0;
    bus_random = 1;
  endtask

  // Reset is asserted at a random point of a cycle, held a few cycles and released; then every
  // output bit is checked at each clk_ref edge.
  task automatic reset_and_check(input string point);
    logic [47:0] outputs;
    int          seen = 0;
    #($unsigned($random(seed)) % 6667);
    rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    #($unsigned($random(seed)) % 6667);
    rst_n = 1'b1;
    repeat (SAMPLES) begin
      @(posedge clk_ref);
      #500;
      outputs = {rdata, en_bias, en_ldo, en_vco, en_pump, band, icp, dac, p, cancel, locked, cal_fail};
      for (int index = 0; index < 48; index++)
        if ($isunknown(outputs[index]))
          seen++;
    end
    unknowns += seen;
    if (seen != 0)
      failures++;
  endtask

  task automatic start(input logic [15:0] control);
    write(5'h01, 16'(21'd1835008));
    write(5'h02, 16'(21'd1835008 >> 16));
    write(5'h00, control);
  endtask

  task automatic wait_state(input logic [3:0] state, input int limit);
    int cycles = 0;
    while (dut.state !== state && cycles < limit) begin
      @(posedge clk_ref);
      cycles++;
    end
    if (dut.state !== state)
      failures++;
  endtask

  initial begin
    // from power-up, before any write
    tdc_random = 1;
    bus_random = 1;
    reset_and_check("idle");

    // band search, random TDC
    start(16'h0001);
    wait_state(4'd4, 1000);
    repeat (100) @(posedge clk_ref);
    reset_and_check("search");

    // calibration and lock with the loop model
    tdc_random = 0;
    start(16'h0001);
    wait_state(4'd6, 3000);
    repeat (50) @(posedge clk_ref);
    reset_and_check("calibration");

    start(16'h0001);
    wait_state(4'd10, 4000);
    reset_and_check("lock");

    // mid-frame, half way through the first segment
    start(16'h0003);
    wait_state(4'd10, 4000);
    repeat (1500) @(posedge clk_ref);
    if (dut.chirp_running !== 1'b1)
      failures++;
    reset_and_check("frame");

    $display("reset_unknowns = %0d", unknowns);
    if (failures == 0) $display("PASS logic_reset");
    else               $display("FAIL logic_reset: %0d of the checks failed", failures);
    $finish;
  end

  // watchdog
  initial begin
    #200ms;
    $display("reset_unknowns = %0d", unknowns);
    $display("FAIL logic_reset: watchdog");
    $finish;
  end

endmodule
