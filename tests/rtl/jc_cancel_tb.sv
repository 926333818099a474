`timescale 1ns / 1ps

// Self-checking testbench for jc_cancel
module jc_cancel_tb;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              enable = 1'b1;
  logic signed [9:0] quant_phase = '0;
  logic [6:0]        cancel;

  jc_cancel dut (.*);

  `include "report.svh"

  always #3.333 clk = ~clk;

  // the code as signed units of 1/32 period, sinking negative
  function automatic int units(input logic [6:0] value);
    return value[6] ? -int'(value[5:0]) : int'(value[5:0]);
  endfunction

  // A held phase of p / 256 periods must give a mean of -p / 8 units, and every code within one
  // unit of -p / 8; a sum over 1024 cycles misses by less than one unit.
  task automatic held_phase(input int phase);
    int sum = 0, errors = 0, code;
    quant_phase = 10'(phase);
    @(posedge clk);
    @(posedge clk);
    repeat (1024) begin
      @(negedge clk);
      code = units(cancel);
      sum += code;
      if (code * 8 > -phase + 8 || code * 8 < -phase - 8) errors++;
      if ($isunknown(cancel)) errors++;
    end
    if (sum * 8 > -phase * 1024 + 8 || sum * 8 < -phase * 1024 - 8) errors++;
    report($sformatf("cancel_held_%0d", phase), errors, $sformatf("1024 codes sum to %0d units", sum));
  endtask

  initial begin
    int errors;
    #20 rst_n = 1'b1;

    held_phase(0);
    held_phase(3);
    held_phase(-3);
    held_phase(100);
    held_phase(-100);
    held_phase(256);
    held_phase(-256);

    // a late divider (positive phase) sinks: the sign bit is set
    errors = 0;
    quant_phase = 10'sd128;
    repeat (3) @(posedge clk);
    @(negedge clk);
    if (cancel !== {1'b1, 6'd16}) errors++;
    quant_phase = -10'sd128;
    repeat (2) @(posedge clk);
    @(negedge clk);
    if (cancel !== {1'b0, 6'd16}) errors++;
    report("cancel_sign", errors, $sformatf("cancel %b", cancel));

    // the code follows the phase one edge later
    errors = 0;
    quant_phase = '0;
    repeat (3) @(posedge clk);
    #1 quant_phase = 10'sd64;
    @(posedge clk);
    #1 if (units(cancel) != -8) errors++;
    report("cancel_latency", errors, $sformatf("cancel %b", cancel));

    // off while the pump is off
    errors = 0;
    enable = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    if (cancel !== '0) errors++;
    report("cancel_disabled", errors, $sformatf("cancel %b", cancel));
    $finish;
  end

endmodule
