`timescale 1ns / 1ps

// Self-checking testbench for jc_seq with an ideal counter and a quiet lock detector; the
// closed-loop sequences are in jc_logic_tb
module jc_seq_tb;

  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               enable = 1'b0;
  logic               manual = 1'b0;
  logic               no_ff = 1'b0;
  logic [20:0]        f0 = 21'd1852485;    // 4.24 GHz
  logic               f0_write = 1'b0;
  logic [3:0]         man_band = 4'd11;
  logic [15:0]        man_code = 16'd100 << 8;
  logic [2:0]         man_m = 3'd5, man_g = 3'd3, man_icp = 3'd6;
  logic [20:0]        man_word = 21'd1870000;
  logic               word_write = 1'b0;
  logic               jump_write = 1'b0;
  logic [15:0]        jump_code = 16'd900;
  logic [15:0]        nominal = 16'd21029;
  logic [15:0]        band_step = 16'd10923;
  logic [7:0]         trim_reference = 8'd46;
  logic [17:0]        code = 18'd128 << 10;
  logic               tdc_bit = 1'b0;
  logic               count_start;
  logic [8:0]         count_window;
  logic               count_done = 1'b0;
  logic [9:0]         count = '0;
  logic               lock_restart, lock_short;
  logic [17:0]        lock_threshold;
  logic               window_done = 1'b0;
  logic [17:0]        mean = 18'd128 << 10;
  logic [2:0]         steady = '0;
  logic               saturated = 1'b0;
  logic [2:0]         saturated_run = '0;
  logic [6:0]         run = '0;
  logic               chirp_enable;
  logic [20:0]        f0_active;
  logic               f0_pending;
  logic [17:0]        code_cal, diff;
  logic               chirp_adopt = 1'b0, chirp_refit = 1'b0, chirp_settling = 1'b0;
  logic               en_bias, en_ldo, en_vco, en_pump;
  logic [3:0]         band;
  logic [2:0]         icp, gain_m, gain_g;
  logic               freeze, preload;
  logic [17:0]        preload_code;
  logic               jump, jump_boost;
  logic signed [18:0] jump_step;
  logic               boost_hold;
  logic [20:0]        word;
  logic               integer_mode;
  logic [3:0]         state_code;
  logic               locked, lock_lost_set, cal_fail;

  jc_seq dut (.*);

  always #3.333 clk = ~clk;

  `include "report.svh"

  // ideal counter on an oscillator of 4.1792 GHz + 25 MHz * band at code 128; band 5 lands
  // nearest the frame centre of 4.2975 GHz
  int windows[$];
  always @(posedge clk) begin
    if (count_start) begin : counting
      int  cycles;
      real frequency;
      cycles = int'(count_window);
      windows.push_back(cycles);
      frequency = 4.1792e9 + 25.0e6 * band;
      repeat (cycles) @(posedge clk);
      #1;
      count      = 10'($rtoi(cycles * frequency / (28 * 150.0e6)));
      count_done = 1'b1;
      @(posedge clk);
      #1 count_done = 1'b0;
    end
  end

  longint cycle = 0;
  always @(posedge clk) cycle++;

  initial begin
    longint bias_on, ldo_on, vco_on;
    #1 rst_n = 1'b0;
    #1;
    report("seq_reset", state_code !== 4'd0 || en_bias || en_ldo || en_vco || en_pump || locked
                        || cal_fail || !freeze || band !== 4'd8 || icp !== 3'd4,
           $sformatf("state %0d", state_code));
    rst_n = 1'b1;

    // power-up order and waits
    @(posedge clk);
    #1 enable = 1'b1;
    wait (en_bias === 1'b1);
    bias_on = cycle;
    wait (en_ldo === 1'b1);
    ldo_on = cycle;
    wait (en_vco === 1'b1);
    vco_on = cycle;
    #1;
    report("seq_power_up", ldo_on - bias_on != 151 || vco_on - ldo_on != 301 || en_pump || !integer_mode
                           || word[15:0] !== '0 || word[20:16] !== 5'd28,
           $sformatf("regulator after %0d, oscillator after %0d cycles, word %h", ldo_on - bias_on,
                     vco_on - ldo_on, word));

    // band search: windows 64, 64, 128, 256, the integer word, then the loop closes at f0
    wait (state_code === 4'd5);
    @(posedge clk);
    @(posedge clk);
    #1;
    report("seq_search_windows", windows.size() != 4 || windows[0] != 64 || windows[1] != 64
                                 || windows[2] != 128 || windows[3] != 256,
           $sformatf("%0d windows, the first %0d", windows.size(), windows.size() ? windows[0] : 0));
    report("seq_search_band", band !== 4'd5, $sformatf("band %0d", band));
    report("seq_close", !en_pump || integer_mode || word !== f0 || freeze || !boost_hold,
           $sformatf("pump %0b, integer %0b, word %0d, freeze %0b", en_pump, integer_mode, word, freeze));

    // manual mode takes over at once from the registers
    manual = 1'b1;
    @(posedge clk);
    @(posedge clk);
    @(posedge clk);
    #1;
    report("seq_manual", state_code !== 4'd11 || band !== 4'd11 || icp !== 3'd6 || gain_m !== 3'd5
                         || gain_g !== 3'd3 || word !== 21'd1870000 || !en_pump,
           $sformatf("state %0d, band %0d, word %0d", state_code, band, word));

    // a manual jump reaches the integral path one cycle before the word
    man_word = 21'd1872185;
    @(posedge clk);
    #1 word_write = 1'b1;
    jump_write = 1'b1;
    @(posedge clk);
    #1 word_write = 1'b0;
    jump_write = 1'b0;
    report("seq_manual_jump", !jump || !jump_boost || jump_step != 19'sd3600 || word !== 21'd1870000,
           $sformatf("jump %0b, step %0d, word %0d", jump, jump_step, word));
    @(posedge clk);
    #1;
    report("seq_manual_word", word !== 21'd1872185, $sformatf("word %0d", word));

    // disable powers down at once
    enable = 1'b0;
    @(posedge clk);
    @(posedge clk);
    #1;
    report("seq_disable", state_code !== 4'd0 || en_bias || en_pump, $sformatf("state %0d", state_code));
    $finish;
  end

  // watchdog
  initial begin
    #100us;
    $display("FAIL seq_watchdog: bench did not finish");
    $finish;
  end

endmodule
