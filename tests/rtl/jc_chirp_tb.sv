`timescale 1ns / 1ps

// Self-checking testbench for jc_chirp, with the accumulator modelled as following the jumps
// and ramping at the commanded slope
module jc_chirp_tb;

  localparam logic [20:0] F0        = 21'd1835008;
  localparam logic [17:0] DIFF      = 18'd84116;   // 82.14 LSB for 115 MHz
  localparam int          FF        = 3656;        // 84116 * 2849 >> 16
  localparam int          SEGMENT   = 6554;        // 15 MHz in word LSB
  localparam int          RAMP_WORD = 4369;        // 10 MHz in word LSB
  localparam int          JUMP_WORD = 2185;        // 5 MHz in word LSB

  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               enable = 1'b0;
  logic               chirp = 1'b0;
  logic               no_ff = 1'b0;
  logic [20:0]        f0 = F0;
  logic               pending = 1'b0;
  logic [20:0]        f0_new = F0;
  logic [17:0]        code = 18'd89 << 10;
  logic               lock_ok = 1'b0;
  logic [20:0]        f0_cal = F0;
  logic [17:0]        code_cal = 18'd89 << 10;
  logic [17:0]        diff = DIFF;
  logic [20:0]        word;
  logic               jump, jump_boost;
  logic signed [18:0] jump_step;
  logic               adopt, refit, restart, settling, running;
  logic [2:0]         segment;
  logic signed [18:0] ramp_window;

  jc_chirp dut (.*);

  always #3.333 clk = ~clk;

  `include "report.svh"

  // accumulator model: 2 * FF a segment of ramp, plus each jump, plus an offset per frame that
  // the reload must carry
  real    code_real = 89.0 * 1024;
  longint cycle = 0;
  always @(posedge clk) begin
    cycle++;
    if (jump) code_real += jump_step;
    if (dut.phase == 2'd3) code_real += 2.0 * FF / 3000.0;
    #1 code = 18'($rtoi(code_real));
  end

  // the seq side: adopt moves f0
  always @(posedge clk) if (adopt) #1 begin f0 = f0_new; pending = 1'b0; end

  // Each boosted jump must be followed by the next segment's word exactly one cycle later.
  int    jump_word_errors = 0;
  string jump_word_detail = "";

  always @(posedge clk) begin : jump_then_word
    logic [20:0] word_before;
    #2;
    if (jump && jump_boost) begin
      word_before = word;
      @(posedge clk);
      #2;
      if (word - word_before < JUMP_WORD || word - word_before > JUMP_WORD + 24) begin
        if (jump_word_errors++ == 0)
          jump_word_detail = $sformatf("word moved %0d one cycle after the jump", word - word_before);
      end
    end
  end

  initial begin
    int          errors, steps, boosts, start_word, jumps;
    logic [20:0] previous;
    string       detail;

    #1 rst_n = 1'b0;
    #1;
    report("chirp_reset", jump !== 1'b0 || running !== 1'b0 || segment !== '0 || ramp_window !== '0,
           $sformatf("jump %0b, running %0b", jump, running));
    rst_n = 1'b1;
    @(posedge clk);
    #1 enable = 1'b1;
    @(posedge clk);
    #1;
    report("chirp_hold", word !== F0 || running !== 1'b0, $sformatf("word %0d", word));

    // first segment: ramp of 10 MHz in 3000 cycles, words every 8 cycles
    chirp = 1'b1;
    @(posedge clk);
    #2;
    start_word = word;
    steps      = 0;
    previous   = word;
    errors     = 0;
    while (!jump) begin
      @(posedge clk);
      #2;
      if (word != previous) begin
        steps++;
        if (word - previous < 11 || word - previous > 12) errors++;
        previous = word;
      end
    end
    report("chirp_ramp", errors != 0 || steps != 374 || word - start_word < RAMP_WORD - 14
                         || word - start_word > RAMP_WORD,
           $sformatf("%0d steps, %0d off size, %0d LSB", steps, errors, word - start_word));
    report("chirp_ramp_window", ramp_window != 19'sd311, $sformatf("%0d", ramp_window));
    report("chirp_first_jump", jump_step != 19'sd3656 || !jump_boost || dut.valid[1],
           $sformatf("step %0d, boost %0b", jump_step, jump_boost));

    // rest of the first frame
    jumps = 1;
    while (!(dut.phase == 2'd1)) begin
      @(posedge clk);
      #2;
      if (jump && jump_boost) begin
        jumps++;
        if (jump_step != 19'sd3656) errors++;
      end
    end
    report("chirp_frame_jumps", jumps != 7 || errors != 0 || dut.valid != 8'hFF,
           $sformatf("%0d jumps, %0d off, store valid %b", jumps, errors, dut.valid));

    // wrap: 32 word steps over 256 cycles back to f0, with code steps and no boost
    steps  = 0;
    boosts = 0;
    jumps  = 0;
    previous = word;
    for (int index = 0; index < 256; index++) begin
      @(posedge clk);
      #2;
      if (word != previous) steps++;
      previous = word;
      if (jump) jumps++;
      if (jump && jump_boost) boosts++;
    end
    report("chirp_wrap_slew", steps != 32 || jumps != 32 || boosts != 0 || word !== F0 || segment != 0,
           $sformatf("%0d word steps, %0d jumps, %0d boosted, word %0d", steps, jumps, boosts, word));

    // second frame: the jumps reload the codes stored at the segment ends
    code_real += 300.0;
    errors = 0;
    while (!(jump && jump_boost)) @(posedge clk);
    #2;
    // the code lands on the stored one, give or take the ramp of a cycle or two
    report("chirp_reload", jump_step == 19'sd3656 || int'(code) - int'(dut.store[1]) > 6
                           || int'(dut.store[1]) - int'(code) > 6,
           $sformatf("step %0d, store %0d, code %0d", jump_step, dut.store[1], code));

    // a frame write within the band acts at the next frame start, clears the store and waits
    // for lock at the interpolated code word_before the ramp
    f0_new  = F0 + 21'd4369;
    pending = 1'b1;
    repeat (100) @(posedge clk);
    report("chirp_write_waits", f0 !== F0 || dut.valid == '0, "the write acted mid-frame");
    while (!adopt) @(posedge clk);
    #2;
    report("chirp_write_at_wrap", segment != 7 && dut.phase != 2'd1 || dut.valid != '0,
           $sformatf("segment %0d, store %b", segment, dut.valid));
    repeat (260) @(posedge clk);
    #2;
    report("chirp_write_settles", !settling || word !== F0 + 21'd4369 || running !== 1'b1,
           $sformatf("settling %0b, word %0d", settling, word));
    repeat (50) @(posedge clk);
    #1 lock_ok = 1'b1;
    @(posedge clk);
    #1 lock_ok = 1'b0;
    while (!(jump && jump_boost)) @(posedge clk);
    #2;
    report("chirp_write_feed_forward", jump_step != 19'sd3656, $sformatf("step %0d", jump_step));

    // A frame inside codes 16 to 239 whose top leaves the usable range asks for a new search at
    // the wrap: 20 MHz up from code 89 puts the top at 185.
    f0_new  = F0 + 21'd8738;
    pending = 1'b1;
    errors  = 0;
    while (!refit && !adopt) begin
      @(posedge clk);
      #2;
    end
    report("chirp_refit_usable_top", !refit, "the frame was taken");

    // the same below: 10 MHz down from code 96 puts the start at 88.9, and from 95 at 87.9
    f0_new   = F0 - 21'd4369;
    code_cal = 18'd96 << 10;
    #2;
    report("chirp_usable_bottom_fits", !dut.fits, $sformatf("start %0d", dut.interpolated));
    code_cal = 18'd95 << 10;
    #2;
    report("chirp_refit_usable_bottom", dut.fits, $sformatf("start %0d", dut.interpolated));

    // a frame the band cannot hold at all
    f0_new  = F0 + 21'd34952;
    code_cal = 18'd200 << 10;
    pending = 1'b1;
    errors  = 0;
    while (!refit && !adopt) begin
      @(posedge clk);
      #2;
    end
    report("chirp_refit", !refit, "the frame was taken");

    report("chirp_jump_word_timing", jump_word_errors, jump_word_detail);
    $finish;
  end

  // watchdog
  initial begin
    #2ms;
    $display("FAIL chirp_watchdog: bench did not finish");
    $finish;
  end

endmodule
