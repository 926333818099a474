`timescale 1ps / 1fs

// Closed-loop testbench of jc_logic around a behavioural oscillator, divider and phase detector
module jc_logic_tb;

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

  jc_logic dut (.*);

  `include "report.svh"

  `include "jc_loop_model.svh"

  // register access, inputs changed 1 ns after the rising edge
  task automatic write(input logic [4:0] address, input logic [15:0] value);
    @(posedge clk_ref);
    #1000;
    addr  = address;
    wdata = value;
    we    = 1'b1;
    @(posedge clk_ref);
    #1000;
    we = 1'b0;
  endtask

  task automatic read(input logic [4:0] address, output logic [15:0] value);
    @(posedge clk_ref);
    #1000;
    addr  = address;
    re    = 1'b1;
    #1000;
    value = rdata;
    re    = 1'b0;
  endtask

  function automatic logic [20:0] word_of(input real frequency);
    return 21'($rtoi(frequency / 150.0e6 * 65536.0));
  endfunction

  // mean oscillator frequency over a number of reference cycles, from divider edges
  task automatic measure(input int cycles, output real frequency);
    longint first_cycles;
    real    first_time;
    @(posedge clk_div);
    first_cycles = vco_cycles;
    first_time   = $realtime;
    repeat (cycles) @(posedge clk_ref);
    @(posedge clk_div);
    frequency = (vco_cycles - first_cycles) / (($realtime - first_time) * 1.0e-12);
  endtask

  task automatic restart(input real gain);
    rst_n = 1'b0;
    fine_gain    = gain;
    offset_hz    = 0.0;
    dac_filtered = 128.0;
    repeat (3) @(posedge clk_ref);
    #1000 rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);
  endtask

  // state log for the cold-start budget
  logic [3:0] last_state = '0;
  longint     state_start = 0;
  bit         log_states = 0;

  always @(posedge clk_ref) begin
    logic [3:0] now;
    now = dut.state;
    if (rst_n && now !== last_state) begin
      if (log_states)
        $display("  state %0d for %0d cycles", last_state, ref_count - state_start);
      last_state  = now;
      state_start = ref_count;
    end
    if (!rst_n) begin
      last_state  = '0;
      state_start = ref_count;
    end
  end

  // pump trim: the word steps 874 LSB (2 MHz) either side of f0 and the code stays frozen
  int          trim_cycles = 0;
  bit          trim_up = 0, trim_down = 0, trim_code_moved = 0;
  logic [17:0] trim_code;

  always @(posedge clk_ref) begin
    if (rst_n && dut.state == 4'd7) begin
      trim_cycles++;
      if (trim_cycles == 2)
        trim_code = dut.code;
      else if (trim_cycles > 2 && dut.code !== trim_code)
        trim_code_moved = 1;
      if (dut.seq_word == dut.f0_active + 21'd874)
        trim_up = 1;
      if (dut.seq_word == dut.f0_active - 21'd874)
        trim_down = 1;
    end
  end

  // A band is right when the frame's centre lands within 25 codes of code 128 there.
  task automatic cold_start(input real f0, input real gain, input int limit, input string name);
    longint      start;
    int          cycles, centre_code;
    real         frequency, kfine_measured;
    logic [15:0] status, kfine_code;
    int          errors = 0;
    string       detail = "";
    restart(gain);
    write(5'h01, 16'(word_of(f0)));
    write(5'h02, 16'(word_of(f0) >> 16));
    $display("%s: f0 %.3f GHz, fine gain %.2f", name, f0 / 1.0e9, gain);
    log_states = 1;
    trim_cycles     = 0;
    trim_up         = 0;
    trim_down       = 0;
    trim_code_moved = 0;
    start = ref_count;
    write(5'h00, 16'h0001);
    while (!locked && !cal_fail && ref_count - start < 8000)
      @(posedge clk_ref);
    cycles = int'(ref_count - start);
    @(posedge clk_ref);
    log_states = 0;
    $display("  state %0d reached after %0d cycles (%.2f us)", dut.state, cycles, cycles / 150.0);
    centre_code = $rtoi((f0 + 57.5e6 - 4.0e9 - 25.0e6 * band) / (1.4e6 * gain) + 0.5);
    read(5'h10, status);
    read(5'h11, kfine_code);
    kfine_measured = 115.0e6 / (kfine_code / 256.0);
    measure(128, frequency);
    $display("  band %0d, centre code %0d, icp %0d, m %0d, g %0d, K_fine %.3f MHz/LSB, f - f0 = %.1f kHz",
             band, centre_code, icp, dut.gain_m, dut.gain_g, kfine_measured / 1.0e6,
             (frequency - word_of(f0) * 150.0e6 / 65536.0) / 1.0e3);
    if (!locked) begin
      detail = $sformatf("no lock, state %0d, cal_fail %0b", dut.state, cal_fail);
      errors++;
    end else if (centre_code < 103 || centre_code > 153) begin
      detail = $sformatf("band %0d puts the frame centre at code %0d", band, centre_code);
      errors++;
    end else if (status[4] !== 1'b1 || status[11:8] !== band) begin
      detail = $sformatf("STATUS %h", status);
      errors++;
    end else if (kfine_measured / (1.4e6 * gain) > 1.02 || kfine_measured / (1.4e6 * gain) < 0.98) begin
      detail = $sformatf("K_fine %.3f MHz/LSB, model %.3f", kfine_measured / 1.0e6, 1.4 * gain);
      errors++;
    end else if ((frequency - word_of(f0) * 150.0e6 / 65536.0) > 100.0e3
                 || (frequency - word_of(f0) * 150.0e6 / 65536.0) < -100.0e3) begin
      detail = $sformatf("mean frequency %.1f kHz off f0", (frequency - word_of(f0) * 150.0e6 / 65536.0) / 1.0e3);
      errors++;
    end else if (!trim_up || !trim_down || trim_code_moved || dut.seq_word !== dut.f0_active) begin
      detail = $sformatf("trim words +2 MHz %0b, -2 MHz %0b, code moved %0b, word after %0d", trim_up,
                         trim_down, trim_code_moved, dut.seq_word);
      errors++;
    end else if (cycles > limit) begin
      detail = $sformatf("lock after %0d cycles, over %0d", cycles, limit);
      errors++;
    end
    report(name, errors, detail);
  endtask

  initial begin
    logic [15:0] value, status;
    int          errors;
    longint      start;
    bit          seen_lock;

    // out-of-range f0 is refused and flagged
    restart(1.0);
    write(5'h01, 16'(word_of(4.30e9)));
    write(5'h02, 16'(word_of(4.30e9) >> 16));
    read(5'h10, status);
    read(5'h01, value);
    report("logic_f0_out_of_range", status[7] !== 1'b1 || value !== 16'(word_of(4.20e9)),
           $sformatf("STATUS %h, F0_LO %h", status, value));
    write(5'h10, 16'h0080);
    write(5'h01, 16'(word_of(4.25e9)));
    write(5'h02, 16'(word_of(4.25e9) >> 16));
    read(5'h10, status);
    read(5'h01, value);
    report("logic_f0_in_range", status[7] !== 1'b0 || value !== 16'(word_of(4.25e9)),
           $sformatf("STATUS %h, F0_LO %h", status, value));

    // cold starts
    // K_fine 1.4 MHz/LSB within 20 us, then the ends of its 1.0 to 1.8 range, whose preloads miss,
    // within 22 us
    cold_start(4.20e9, 1.0, 3000, "logic_cold_start_4200");
    cold_start(4.24e9, 1.8 / 1.4, 3300, "logic_cold_start_4240_kfine_1p8");
    cold_start(4.28e9, 1.0 / 1.4, 3300, "logic_cold_start_4280_kfine_1p0");

    // oscillator gain 50 % off the nominal K_fine, which only has to lock
    cold_start(4.24e9, 1.5, 6000, "logic_cold_start_4240_gain_1p5");

    // A fine range too small for the frame must end in cal_fail without lock.
    restart(0.35);
    write(5'h01, 16'(word_of(4.24e9)));
    write(5'h02, 16'(word_of(4.24e9) >> 16));
    write(5'h00, 16'h0001);
    start     = ref_count;
    seen_lock = 0;
    while (!cal_fail && ref_count - start < 20000) begin
      @(posedge clk_ref);
      if (locked) seen_lock = 1;
    end
    $display("logic_cal_fail: state %0d after %0d cycles, band %0d", dut.state, ref_count - start, band);
    report("logic_cal_fail", !cal_fail || seen_lock || en_pump,
           $sformatf("cal_fail %0b, lock seen %0b, en_pump %0b", cal_fail, seen_lock, en_pump));

    $finish;
  end

endmodule
