`timescale 1ps / 1fs

// jc_loop for ngspice d_cosim: presets come from plusargs in the model's sim_args
module jc_loop_cosim (
  input  logic [2:0]  in,   // clk_ref, clk_div, bit
  output logic [19:0] out   // dac[7:0], p[3:0], band[3:0], icp[2:0], new word in the modulator
);

  int word_start   = 1878699;   // 28.6667 in 5.16
  int word_next    = 1880884;   // one thirtieth higher, 5 MHz at 150 MHz
  int preload_code = 131072;    // 128.0 in 8.10
  int band_preset  = 8;
  int icp_preset   = 4;
  int mantissa     = 7;
  int shift        = 2;
  int jump_cycle   = -1;        // clk_ref cycle of the feed-forward step, -1 for none
  int jump_size    = 0;         // 2^-10 LSB, signed
  int word_cycle   = -1;        // clk_ref cycle of the word change
  int integer_run  = 0;
  int freeze_run   = 0;
  int trace        = 0;
  int cancel_gain  = 0;         // 2^-10 LSB a period of quantization phase, 0 for none

  logic        rst_n, boot_clock, booting;
  logic        clk_ref, clk_div;
  logic [20:0] word;
  logic        preload, jump;
  logic [7:0]  dac;
  logic [3:0]  p, band;
  logic [2:0]  icp;
  logic [17:0] code;
  logic        boost;
  int          cycle;

  // Boot: read the presets, then a burst of 1 ps clock pulses before the first analog edge
  // releases the resets, loads the presets and carries the word across.
  initial begin
    void'($value$plusargs("word=%d", word_start));
    void'($value$plusargs("word_next=%d", word_next));
    void'($value$plusargs("code=%d", preload_code));
    void'($value$plusargs("band=%d", band_preset));
    void'($value$plusargs("icp=%d", icp_preset));
    void'($value$plusargs("m=%d", mantissa));
    void'($value$plusargs("g=%d", shift));
    void'($value$plusargs("jump_cycle=%d", jump_cycle));
    void'($value$plusargs("jump_step=%d", jump_size));
    void'($value$plusargs("word_cycle=%d", word_cycle));
    void'($value$plusargs("integer=%d", integer_run));
    void'($value$plusargs("freeze=%d", freeze_run));
    void'($value$plusargs("trace=%d", trace));
    void'($value$plusargs("cancel=%d", cancel_gain));
    out        = {8'(preload_code >> 10), 4'(word_start / 65536 - 16), 4'(band_preset), 3'(icp_preset), 1'b0};
    word       = 21'(word_start);
    jump       = 1'b0;
    cycle      = 0;
    rst_n      = 1'b0;
    boot_clock = 1'b0;
    booting    = 1'b1;
    preload    = 1'b1;
    #1 rst_n = 1'b1;
    repeat (12) begin
      #1 boot_clock = 1'b1;
      #1 boot_clock = 1'b0;
    end
    preload = 1'b0;
    booting = 1'b0;
  end

  // The analog clocks are ignored during the boot, as either may sit high in the operating point.
  assign clk_ref = booting ? boot_clock : in[2];
  assign clk_div = booting ? boot_clock : in[1];

  // Run events count analog clk_ref rising edges after the boot. A clock that sits high in the
  // operating point makes a rising edge at time 0, which is not counted.
  always @(posedge in[2]) if (!booting) begin
    cycle <= cycle + 1;
    jump  <= (cycle + 1 == jump_cycle);
    if (cycle + 1 == word_cycle) begin
      word <= 21'(word_next);
      if (trace != 0) $display("jc_loop_cosim: word %0d at %0t ps", word_next, $time);
    end
    if (trace != 0 && cycle + 1 == jump_cycle)
      $display("jc_loop_cosim: jump %0d at %0t ps", jump_size, $time);
  end

  jc_loop dut (
    .clk_ref       (clk_ref),
    .clk_div       (clk_div),
    .rst_n         (rst_n),
    .tdc_bit       (in[0]),
    .word          (word),
    .integer_mode  (integer_run != 0),
    .preload       (preload),
    .preload_code  (18'(preload_code)),
    .freeze        (booting || freeze_run != 0),
    .gain_mantissa (3'(mantissa)),
    .gain_shift    (3'(shift)),
    .jump          (jump),
    .jump_step     (19'(jump_size)),
    .band_in       (4'(band_preset)),
    .icp_in        (3'(icp_preset)),
    .cancel_gain   (13'(cancel_gain)),
    .dac           (dac),
    .p             (p),
    .band          (band),
    .icp           (icp),
    .code          (code),
    .boost         (boost)
  );

  // The modulator's own copy of the word, for the bench to know which word each period divides by.
  logic word_new;
  assign word_new = dut.word_div != 21'(word_start);

  // P goes to the pins on the falling clk_div edge. d_cosim loses an output change when a second input
  // edge arrives a few ps after the one that made it, which in lock happens to P as clk_ref rises
  // just after clk_div. The divider takes P up to 4 ns after the rising edge, so this costs no margin.
  logic [3:0] p_pin;
  initial p_pin = 4'(word_start / 65536 - 16);
  always @(negedge in[1]) if (!booting) p_pin <= p;

  always @(dac, p_pin, band, icp, word_new, booting)
    if (!booting)
      out = {dac, p_pin, band, icp, word_new};

endmodule
