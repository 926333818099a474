`timescale 1ns / 1ps

// Self-checking testbench for jc_regs
module jc_regs_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [4:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic        enable, chirp, manual, no_ff;
  logic [20:0] f0;
  logic        f0_write;
  logic [3:0]  man_band;
  logic [15:0] man_code;
  logic [2:0]  man_m, man_g, man_icp;
  logic [20:0] man_word;
  logic        word_write, jump_write;
  logic [15:0] jump_code, nominal, band_step;
  logic [7:0]  trim_reference;
  logic [3:0]  state = 4'd10;
  logic        locked = 1'b1;
  logic        lock_lost_set = 1'b0;
  logic        cal_fail = 1'b0;
  logic [3:0]  band = 4'd5;
  logic        chirp_running = 1'b1;
  logic [2:0]  segment = 3'd6;
  logic [15:0] kfine = 16'd21000;
  logic [2:0]  trim_m = 3'd7, trim_g = 3'd2, trim_icp = 3'd5;
  logic [15:0] code = 16'h5A5A;
  logic [9:0]  count = 10'd259;
  logic [2:0]  steady = 3'd3, saturated_run = 3'd5;
  logic        saturated = 1'b1;

  jc_regs dut (.*);

  always #3.333 clk = ~clk;

  `include "report.svh"

  int pulses_f0 = 0, pulses_word = 0, pulses_jump = 0;

  always @(posedge clk) begin
    if (f0_write)   pulses_f0++;
    if (word_write) pulses_word++;
    if (jump_write) pulses_jump++;
  end

  task automatic write(input logic [4:0] address, input logic [15:0] value);
    @(posedge clk);
    #1;
    addr  = address;
    wdata = value;
    we    = 1'b1;
    @(posedge clk);
    #1;
    we = 1'b0;
    snapshot();
  endtask

  // every address read once, as the bus would
  logic [15:0] reads [32];

  task automatic snapshot();
    logic [4:0] held;
    held = addr;
    for (int address = 0; address < 32; address++) begin
      addr = 5'(address);
      #0.01;
      reads[address] = rdata;
    end
    addr = held;
  endtask

  initial begin
    int errors;
    logic [15:0] value;

    #1 rst_n = 1'b0;
    #1;
    snapshot();
    report("regs_reset", reads[5'h00] !== 16'h0000 || f0 !== 21'd1835008 || man_band !== 4'd8
                         || man_code !== 16'h8000 || reads[5'h05] !== 16'h0117 || nominal !== 16'd15063
                         || band_step !== 16'd10923 || trim_reference !== 8'd46 || reads[5'h1F] !== '0,
           $sformatf("CTRL %h, F0 %0d, MAN_GAIN %h", reads[5'h00], f0, reads[5'h05]));
    rst_n = 1'b1;

    // read-write registers read back
    errors = 0;
    write(5'h00, 16'hFFFF);
    if (reads[5'h00] !== 16'h000F || !enable || !chirp || !manual || !no_ff) errors++;
    write(5'h00, 16'h0005);
    if (!enable || chirp || !manual || no_ff) errors++;
    write(5'h03, 16'h00F3);
    if (reads[5'h03] !== 16'h0003 || man_band !== 4'd3) errors++;
    write(5'h04, 16'h1234);
    if (reads[5'h04] !== 16'h1234 || man_code !== 16'h1234) errors++;
    write(5'h05, 16'hFFAC);
    if (reads[5'h05] !== 16'h01AC || man_m !== 3'd4 || man_g !== 3'd5 || man_icp !== 3'd6) errors++;
    write(5'h08, 16'hFE00);
    if (reads[5'h08] !== 16'hFE00 || jump_code !== 16'hFE00) errors++;
    write(5'h09, 16'd20000);
    write(5'h0A, 16'd9000);
    write(5'h0B, 16'h0130);
    if (nominal !== 16'd20000 || band_step !== 16'd9000 || reads[5'h0B] !== 16'h0030) errors++;
    report("regs_read_write", errors, "a field did not read back");

    // F0 is committed by F0_HI when legal, else refused with error
    errors = 0;
    pulses_f0 = 0;
    write(5'h01, 16'h4000);
    if (f0 !== 21'd1835008 || reads[5'h01] !== 16'h0000) errors++;
    write(5'h02, 16'h001C);
    @(posedge clk);
    #1;
    if (f0 !== 21'h1C4000 || reads[5'h01] !== 16'h4000 || reads[5'h02] !== 16'h001C || pulses_f0 != 1) errors++;
    report("regs_f0_commit", errors, $sformatf("f0 %h, %0d pulses", f0, pulses_f0));

    errors = 0;
    write(5'h01, 16'd34954);
    write(5'h02, 16'd28);
    if (f0 !== 21'h1C4000 || reads[5'h10] !== 16'hD59A || pulses_f0 != 1) errors++;
    write(5'h01, 16'd34953);
    write(5'h02, 16'd28);
    @(posedge clk);
    #1;
    if (f0 !== 21'd1869961 || pulses_f0 != 2) errors++;
    write(5'h01, 16'hFFFF);
    write(5'h02, 16'd27);
    if (f0 !== 21'd1869961 || reads[5'h10] !== 16'hD59A) errors++;
    write(5'h10, 16'h0080);
    if (reads[5'h10] !== 16'hD51A) errors++;
    report("regs_f0_range", errors, $sformatf("f0 %0d, STATUS %h", f0, reads[5'h10]));

    // lock_lost is set by the pulse and cleared by a write of 1, the set winning a tie
    errors = 0;
    @(posedge clk);
    #1 lock_lost_set = 1'b1;
    @(posedge clk);
    #1 lock_lost_set = 1'b0;
    snapshot();
    if (reads[5'h10] !== 16'hD53A) errors++;
    write(5'h10, 16'h0000);
    if (reads[5'h10] !== 16'hD53A) errors++;
    @(posedge clk);
    #1;
    addr = 5'h10;
    wdata = 16'h0020;
    we = 1'b1;
    lock_lost_set = 1'b1;
    @(posedge clk);
    #1;
    we = 1'b0;
    lock_lost_set = 1'b0;
    snapshot();
    if (reads[5'h10] !== 16'hD53A) errors++;
    write(5'h10, 16'h0020);
    if (reads[5'h10] !== 16'hD51A) errors++;
    report("regs_lock_lost_w1c", errors, $sformatf("STATUS %h", reads[5'h10]));

    // status fields
    state = 4'd12; locked = 1'b0; cal_fail = 1'b1; band = 4'd15; chirp_running = 1'b0; segment = 3'd1;
    snapshot();
    report("regs_status", reads[5'h10] !== 16'h2F4C || reads[5'h11] !== 16'd21000 || reads[5'h12] !== 16'h0157
                          || reads[5'h13] !== 16'h5A5A || reads[5'h14] !== 16'd259 || reads[5'h15] !== 16'h005B,
           $sformatf("STATUS %h, TRIM %h", reads[5'h10], reads[5'h12]));

    // manual word and jump strobes
    errors = 0;
    pulses_word = 0;
    pulses_jump = 0;
    write(5'h06, 16'hABCD);
    if (man_word[15:0] !== 16'hABCD || pulses_word != 0) errors++;
    write(5'h07, 16'h001C);
    @(posedge clk);
    #1;
    if (man_word !== 21'h1CABCD || pulses_word != 1 || pulses_jump != 0) errors++;
    write(5'h07, 16'h801D);
    @(posedge clk);
    #1;
    if (man_word !== 21'h1DABCD || pulses_word != 2 || pulses_jump != 1 || reads[5'h07] !== 16'h001D) errors++;
    report("regs_manual_word", errors, $sformatf("word %h, %0d word and %0d jump pulses", man_word,
                                                  pulses_word, pulses_jump));
    $finish;
  end

endmodule
