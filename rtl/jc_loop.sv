`timescale 1ns / 1ps

// Loop part of the logic: the integral filter in the clk_ref domain, the modulator in the
// clk_div domain and the word synchroniser between them. Any change of the word input is
// carried across, the latest one winning while a transfer is under way. Band and pump trim
// are registered in the clk_ref domain and passed to the analog pins.

module jc_loop (
  input  logic               clk_ref,
  input  logic               clk_div,
  input  logic               rst_n,
  input  logic               tdc_bit,
  input  logic [20:0]        word,
  input  logic               integer_mode,
  input  logic               preload,
  input  logic [17:0]        preload_code,
  input  logic               freeze,
  input  logic [2:0]         gain_mantissa,
  input  logic [2:0]         gain_shift,
  input  logic               jump,
  input  logic signed [18:0] jump_step,
  input  logic [3:0]         band_in,
  input  logic [2:0]         icp_in,
  input  logic [12:0]        cancel_gain,
  output logic [7:0]         dac,
  output logic [3:0]         p,
  output logic [3:0]         band,
  output logic [2:0]         icp,
  output logic [17:0]        code,
  output logic               boost
);

  logic [1:0]  ref_reset_sync, div_reset_sync;
  logic        ref_rst_n, div_rst_n;
  logic [20:0] word_sent, word_div;
  logic        integer_sync1, integer_sync2;
  logic        word_busy;
  logic        word_load;
  logic signed [9:0] quant_phase;

  // reset release per clock domain
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset_sync <= '0;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) div_reset_sync <= '0;
    else        div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];
  assign div_rst_n = div_reset_sync[1];

  // integral path
  jc_intfilt integral (
    .clk           (clk_ref),
    .rst_n         (ref_rst_n),
    .tdc_bit       (tdc_bit),
    .gain_mantissa (gain_mantissa),
    .gain_shift    (gain_shift),
    .freeze        (freeze),
    .preload       (preload),
    .preload_code  (preload_code),
    .jump          (jump),
    .jump_boost    (1'b1),
    .jump_step     (jump_step),
    .boost_hold    (1'b0),
    .cancel_gain   (cancel_gain),
    .quant_phase   (quant_phase),
    .code          (code),
    .dac           (dac),
    .boost         (boost)
  );

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      band <= 4'd8;
      icp  <= 3'd4;
    end else begin
      band <= band_in;
      icp  <= icp_in;
    end
  end

  // word crossing
  assign word_load = word != word_sent;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n)                  word_sent <= '0;
    else if (word_load && !word_busy) word_sent <= word;

  jc_wordsync #(.WIDTH(21)) crossing (
    .source_clk   (clk_ref),
    .source_rst_n (ref_rst_n),
    .load         (word_load),
    .source_word  (word),
    .busy         (word_busy),
    .dest_clk     (clk_div),
    .dest_rst_n   (div_rst_n),
    .dest_word    (word_div)
  );

  // integer mode is a level, so two flops are enough
  always_ff @(posedge clk_div or negedge div_rst_n)
    if (!div_rst_n) {integer_sync2, integer_sync1} <= 2'b11;
    else            {integer_sync2, integer_sync1} <= {integer_sync1, integer_mode};

  jc_mash11 modulator (
    .clk          (clk_div),
    .rst_n        (div_rst_n),
    .word         (word_div),
    .integer_mode (integer_sync2),
    .p            (p),
    .quant_phase  (quant_phase)
  );

endmodule
