`timescale 1ps / 100fs

// Self-checking testbench for the word crossing and the ref domain pins of jc_loop
module jc_loop_tb;

  logic               clk_ref = 1'b0;
  logic               clk_div = 1'b0;
  logic               rst_n = 1'b1;
  logic               tdc_bit = 1'b0;
  logic [20:0]        word = 21'd1878699;
  logic               integer_mode = 1'b0;
  logic               preload = 1'b0;
  logic [17:0]        preload_code = 18'd128 << 10;
  logic               freeze = 1'b1;
  logic [2:0]         gain_mantissa = 3'd7;
  logic [2:0]         gain_shift = 3'd2;
  logic               jump = 1'b0;
  logic signed [18:0] jump_step = '0;
  logic [3:0]         band_in = 4'd8;
  logic [2:0]         icp_in = 3'd4;
  logic [12:0]        cancel_gain = '0;
  logic [7:0]         dac;
  logic [3:0]         p;
  logic [3:0]         band;
  logic [2:0]         icp;
  logic [17:0]        code;
  logic               boost;

  integer seed = 28667;
  real    phase;

  jc_loop dut (.*);

  // clk_ref at 150.02 MHz, clk_div at 161.00 MHz with a random phase, half a step off the ref grid
  always #3333 clk_ref = ~clk_ref;

  initial begin
    phase = ($unsigned($random(seed)) % 6211) + 0.5;
    #(phase);
    forever begin
      clk_div = 1'b1;
      #3105;
      clk_div = 1'b0;
      #3106;
    end
  end

  int div_edges = 0;

  always @(posedge clk_div) div_edges++;

  // Every value the modulator is given must come from the list of words written since the last
  // settled one, in the order written.
  logic [20:0] written[$];
  int          written_index = 0;
  int          value_errors = 0;
  string       value_detail = "";

  always @(dut.modulator.word) begin
    if (rst_n && written.size() > 0) begin
      int found;
      found = -1;
      for (int index = written_index; index < written.size(); index++)
        if (found < 0 && written[index] === dut.modulator.word)
          found = index;
      if (found < 0) begin
        if (value_errors++ == 0)
          value_detail = $sformatf("modulator word %h at %0t is none of the %0d words written",
                                   dut.modulator.word, $time, written.size() - written_index);
      end else
        written_index = found;
    end
  end

  `include "report.svh"

  // word changes 100 ps after a clk_ref edge, as the ref domain logic would make them
  task automatic ref_cycle();
    @(posedge clk_ref);
    #100;
  endtask

  task automatic settle(input logic [20:0] value);
    written.push_back(value);
    word = value;
    repeat (20) ref_cycle();
    written.delete();
    written.push_back(value);
    written_index = 0;
  endtask

  // One word change from idle. The modulator must have it 3 or 4 clk_div edges after the capture
  // edge, the first clk_ref edge after the change. In integer mode p must move from the old
  // integer to the new one, one clk_div edge later, and show nothing else.
  bit check_range = 0;
  int latency_errors = 0, pin_errors = 0, range_errors = 0;
  int lowest = 99, highest = 0;
  string latency_detail = "", pin_detail = "", range_detail = "";

  task automatic change(input logic [20:0] value);
    logic [20:0] previous;
    int          capture, arrival, pin_arrival;
    int          old_p, new_p;
    previous = word;
    old_p    = int'(previous >> 16) - 16;
    new_p    = int'(value >> 16) - 16;
    written.push_back(value);
    word = value;
    @(posedge clk_ref);
    capture     = div_edges;
    arrival     = -1;
    pin_arrival = -1;

    repeat (12) begin
      @(posedge clk_div);
      #100;
      if (arrival < 0 && dut.modulator.word === value)
        arrival = div_edges - capture;
      if (integer_mode) begin
        if (pin_arrival < 0 && p === 4'(new_p))
          pin_arrival = div_edges - capture;
        if (p !== 4'(old_p) && p !== 4'(new_p) && pin_errors++ == 0)
          pin_detail = $sformatf("p %0d at %0t between words %h and %h", p, $time, previous, value);
      end else if (check_range && ($isunknown(p) || p < 4'd11 || p > 4'd15)) begin
        if (range_errors++ == 0)
          range_detail = $sformatf("division %0d at %0t after word %h", 16 + int'(p), $time, value);
      end
    end

    if (arrival < lowest)  lowest = arrival;
    if (arrival > highest) highest = arrival;
    if ((arrival < 3 || arrival > 4) && latency_errors++ == 0)
      latency_detail = $sformatf("word %h reached the modulator %0d clk_div edges after capture",
                                 value, arrival);
    if (integer_mode && pin_arrival != arrival + 1 && pin_errors++ == 0)
      pin_detail = $sformatf("p showed word %h %0d clk_div edges after capture, the modulator %0d",
                             value, pin_arrival, arrival);

    repeat (($unsigned($random(seed)) % 8) + 4) ref_cycle();
    written.delete();
    written.push_back(value);
    written_index = 0;
  endtask

  initial begin
    int          errors, previous;
    int          burst_errors, burst_edges;
    string       detail;
    logic [20:0] value;

    // reset
    #1000 rst_n = 1'b0;
    #1000;
    report("loop_reset", code !== 18'd128 << 10 || dac !== 8'd128 || band !== 4'd8 || icp !== 3'd4
                         || p !== 4'd0 || boost !== 1'b0,
           $sformatf("code %0d, dac %0d, band %0d, icp %0d, p %0d", code, dac, band, icp, p));
    rst_n = 1'b1;
    settle(21'd1878699);

    // fractional mode, words between 28.0 and 29.34
    check_range = 1;
    for (int index = 0; index < 60; index++)
      change(21'd1835008 + 21'($unsigned($random(seed)) % 87600));

    // integer mode, the integer part stepping between 28 and 30
    integer_mode = 1'b1;
    settle(21'd1878699);
    for (int index = 0; index < 60; index++) begin
      value = word;
      while (value[20:16] == word[20:16])
        value = {5'd28 + 5'($unsigned($random(seed)) % 3), 16'($random(seed))};
      change(value);
    end

    // every bit flipping, the modulator word only
    integer_mode = 1'b0;
    check_range  = 0;
    for (int index = 0; index < 60; index++)
      change(index % 2 ? ~word : 21'($random(seed)));

    report("loop_word_latency", latency_errors, latency_detail);
    report("loop_word_latency_coverage", !(lowest == 3 && highest == 4),
           $sformatf("latencies seen from %0d to %0d clk_div edges", lowest, highest));
    report("loop_p_integer_mode", pin_errors, pin_detail);
    report("loop_p_range", range_errors, range_detail);

    // A burst of words on consecutive clk_ref cycles: the last must win within 11 clk_div edges
    // of its change (6 clk_ref cycles for the transfer under way, then 4 clk_div edges).
    burst_errors = 0;
    detail       = "";
    settle(21'd1878699);
    for (int trial = 0; trial < 40; trial++) begin
      repeat (($unsigned($random(seed)) % 5) + 2) begin
        value = 21'($random(seed));
        written.push_back(value);
        word = value;
        ref_cycle();
      end
      burst_edges = div_edges;
      while (dut.modulator.word !== word && div_edges - burst_edges <= 20)
        @(posedge clk_div);
      #100;
      if (div_edges - burst_edges > 11 && burst_errors++ == 0)
        detail = $sformatf("last word %h of trial %0d took %0d clk_div edges", word, trial,
                           div_edges - burst_edges);
      settle(word);
    end
    report("loop_word_latest_wins", burst_errors, detail);
    report("loop_word_values", value_errors, value_detail);

    // integral path and trim registers through the loop top
    errors        = 0;
    freeze        = 1'b0;
    tdc_bit       = 1'b1;
    gain_mantissa = 3'd5;
    gain_shift    = 3'd3;
    preload_code  = 18'd100 << 10;
    preload       = 1'b1;
    ref_cycle();
    preload = 1'b0;
    repeat (20) begin
      previous = code;
      ref_cycle();
      if ($isunknown(code) || int'(code) - previous != 40) errors++;
    end
    report("loop_integral_step", errors + (code !== (18'd100 << 10 | 18'd800)),
           $sformatf("code %0d after 20 cycles, expected %0d", code, 100 * 1024 + 800));
    freeze = 1'b1;
    repeat (2) ref_cycle();
    report("loop_dac_follows", dac !== 8'd100, $sformatf("dac %0d at code %0d", dac, code));

    band_in = 4'd3;
    icp_in  = 3'd6;
    ref_cycle();
    report("loop_trim", band !== 4'd3 || icp !== 3'd6, $sformatf("band %0d, icp %0d", band, icp));

    $finish;
  end

  // watchdog
  initial begin
    repeat (20000) @(posedge clk_ref);
    $display("FAIL loop_watchdog: bench did not finish in 20000 cycles");
    $finish;
  end

endmodule
