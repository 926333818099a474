`timescale 1ns / 1ps

// Logic top. The sequencer, frame generator, integral path, lock detector and registers run on
// clk_ref; the modulator and the counter's Gray stage run on clk_div. The word and the integer
// mode cross together by the toggle handshake, and the frequency count crosses as Gray code.
// While the loop is locked the frame generator owns the word and the jumps, else the sequencer.

module jc_logic (
  input  logic        clk_ref,
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic [4:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  // reads have no side effects in this map
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic        re,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0] rdata,
  input  logic        tdc_bit,
  output logic        en_bias,
  output logic        en_ldo,
  output logic        en_vco,
  output logic        en_pump,
  output logic [3:0]  band,
  output logic [2:0]  icp,
  output logic [7:0]  dac,
  output logic [3:0]  p,
  output logic [6:0]  cancel,
  output logic        locked,
  output logic        cal_fail
);

  logic [1:0]  ref_reset_sync, div_reset_sync;
  logic        ref_rst_n, div_rst_n;

  // register fields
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

  // sequencer
  logic [3:0]         state;
  logic               lock_lost_set;
  logic               count_start, count_done;
  logic [8:0]         count_window;
  logic [9:0]         count;
  logic               seq_restart, lock_short;
  logic [17:0]        lock_threshold;
  logic               chirp_enable;
  logic [20:0]        f0_active;
  logic               f0_pending;
  logic [17:0]        code_cal, diff;
  logic [2:0]         gain_m, gain_g;
  logic signed [9:0]  quant_phase;
  logic               freeze, preload;
  logic [17:0]        preload_code;
  logic               seq_jump, seq_jump_boost;
  logic signed [18:0] seq_jump_step;
  logic               boost_hold;
  logic [20:0]        seq_word;
  logic               integer_mode;

  // lock detector
  logic               window_done;
  logic [17:0]        mean;
  logic [2:0]         steady, saturated_run;
  logic               saturated;
  logic [6:0]         run;

  // frame generator
  logic [20:0]        chirp_word;
  logic               chirp_jump, chirp_jump_boost;
  logic signed [18:0] chirp_jump_step;
  logic               chirp_adopt, chirp_refit, chirp_restart, chirp_settling, chirp_running;
  logic [2:0]         segment;
  logic signed [18:0] ramp_window;

  // integral path and crossing
  logic [17:0]        code;
  logic               jump, jump_boost;
  logic signed [18:0] jump_step;
  /* verilator lint_off UNUSEDSIGNAL */
  logic               boost;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [21:0]        word_ref, word_sent, word_div;
  logic               word_busy, word_load;

  // reset release per clock domain
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset_sync <= '0;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) div_reset_sync <= '0;
    else        div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];
  assign div_rst_n = div_reset_sync[1];

  jc_regs registers (
    .clk            (clk_ref),
    .rst_n          (ref_rst_n),
    .addr           (addr),
    .wdata          (wdata),
    .we             (we),
    .rdata          (rdata),
    .enable         (enable),
    .chirp          (chirp),
    .manual         (manual),
    .no_ff          (no_ff),
    .f0             (f0),
    .f0_write       (f0_write),
    .man_band       (man_band),
    .man_code       (man_code),
    .man_m          (man_m),
    .man_g          (man_g),
    .man_icp        (man_icp),
    .man_word       (man_word),
    .word_write     (word_write),
    .jump_write     (jump_write),
    .jump_code      (jump_code),
    .nominal        (nominal),
    .band_step      (band_step),
    .trim_reference (trim_reference),
    .state          (state),
    .locked         (locked),
    .lock_lost_set  (lock_lost_set),
    .cal_fail       (cal_fail),
    .band           (band),
    .chirp_running  (chirp_running),
    .segment        (segment),
    .kfine          (diff[17:2]),
    .trim_m         (gain_m),
    .trim_g         (gain_g),
    .trim_icp       (icp),
    .code           (code[17:2]),
    .count          (count),
    .steady         (steady),
    .saturated      (saturated),
    .saturated_run  (saturated_run)
  );

  jc_seq sequencer (
    .clk            (clk_ref),
    .rst_n          (ref_rst_n),
    .enable         (enable),
    .manual         (manual),
    .no_ff          (no_ff),
    .f0             (f0),
    .f0_write       (f0_write),
    .man_band       (man_band),
    .man_code       (man_code),
    .man_m          (man_m),
    .man_g          (man_g),
    .man_icp        (man_icp),
    .man_word       (man_word),
    .word_write     (word_write),
    .jump_write     (jump_write),
    .jump_code      (jump_code),
    .nominal        (nominal),
    .band_step      (band_step),
    .trim_reference (trim_reference),
    .code           (code),
    .tdc_bit        (tdc_bit),
    .count_start    (count_start),
    .count_window   (count_window),
    .count_done     (count_done),
    .count          (count),
    .lock_restart   (seq_restart),
    .lock_short     (lock_short),
    .lock_threshold (lock_threshold),
    .window_done    (window_done),
    .mean           (mean),
    .steady         (steady),
    .saturated      (saturated),
    .saturated_run  (saturated_run),
    .run            (run),
    .chirp_enable   (chirp_enable),
    .f0_active      (f0_active),
    .f0_pending     (f0_pending),
    .code_cal       (code_cal),
    .diff           (diff),
    .chirp_adopt    (chirp_adopt),
    .chirp_refit    (chirp_refit),
    .chirp_settling (chirp_settling),
    .en_bias        (en_bias),
    .en_ldo         (en_ldo),
    .en_vco         (en_vco),
    .en_pump        (en_pump),
    .band           (band),
    .icp            (icp),
    .gain_m         (gain_m),
    .gain_g         (gain_g),
    .freeze         (freeze),
    .preload        (preload),
    .preload_code   (preload_code),
    .jump           (seq_jump),
    .jump_boost     (seq_jump_boost),
    .jump_step      (seq_jump_step),
    .boost_hold     (boost_hold),
    .word           (seq_word),
    .integer_mode   (integer_mode),
    .state_code     (state),
    .locked         (locked),
    .lock_lost_set  (lock_lost_set),
    .cal_fail       (cal_fail)
  );

  jc_fcount counter (
    .clk_div   (clk_div),
    .div_rst_n (div_rst_n),
    .clk_ref   (clk_ref),
    .ref_rst_n (ref_rst_n),
    .start     (count_start),
    .window    (count_window),
    .done      (count_done),
    .count     (count)
  );

  jc_lockdet detector (
    .clk           (clk_ref),
    .rst_n         (ref_rst_n),
    .restart       (seq_restart || chirp_restart),
    .short         (lock_short),
    .code          (code),
    .tdc_bit       (tdc_bit),
    .ramp_window   (ramp_window),
    .threshold     (lock_threshold),
    .window_done   (window_done),
    .mean          (mean),
    .steady        (steady),
    .saturated     (saturated),
    .saturated_run (saturated_run),
    .run           (run)
  );

  jc_chirp frames (
    .clk         (clk_ref),
    .rst_n       (ref_rst_n),
    .enable      (chirp_enable),
    .chirp       (chirp),
    .no_ff       (no_ff),
    .f0          (f0_active),
    .pending     (f0_pending),
    .f0_new      (f0),
    .code        (code),
    .lock_ok     (steady >= 3'd3 && !saturated),
    .f0_cal      (f0_active),
    .code_cal    (code_cal),
    .diff        (diff),
    .word        (chirp_word),
    .jump        (chirp_jump),
    .jump_boost  (chirp_jump_boost),
    .jump_step   (chirp_jump_step),
    .adopt       (chirp_adopt),
    .refit       (chirp_refit),
    .restart     (chirp_restart),
    .settling    (chirp_settling),
    .running     (chirp_running),
    .segment     (segment),
    .ramp_window (ramp_window)
  );

  // the frame generator drives the loop while locked
  assign jump       = chirp_enable ? chirp_jump : seq_jump;
  assign jump_boost = chirp_enable ? chirp_jump_boost : seq_jump_boost;
  assign jump_step  = chirp_enable ? chirp_jump_step : seq_jump_step;
  assign word_ref   = {integer_mode, chirp_enable ? chirp_word : seq_word};

  // quantization cancelling on vp, while the pump runs
  jc_cancel cancelling (
    .clk         (clk_ref),
    .rst_n       (ref_rst_n),
    .enable      (en_pump),
    .quant_phase (quant_phase),
    .cancel      (cancel)
  );

  jc_intfilt integral (
    .clk           (clk_ref),
    .rst_n         (ref_rst_n),
    .tdc_bit       (tdc_bit),
    .gain_mantissa (gain_m),
    .gain_shift    (gain_g),
    .freeze        (freeze || !en_pump),
    .preload       (preload),
    .preload_code  (preload_code),
    .jump          (jump),
    .jump_boost    (jump_boost),
    .jump_step     (jump_step),
    .boost_hold    (boost_hold),
    .code          (code),
    .dac           (dac),
    .boost         (boost)
  );

  // word crossing, the latest change winning
  assign word_load = word_ref != word_sent;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n)                   word_sent <= '0;
    else if (word_load && !word_busy) word_sent <= word_ref;

  jc_wordsync #(.WIDTH(22)) crossing (
    .source_clk   (clk_ref),
    .source_rst_n (ref_rst_n),
    .load         (word_load),
    .source_word  (word_ref),
    .busy         (word_busy),
    .dest_clk     (clk_div),
    .dest_rst_n   (div_rst_n),
    .dest_word    (word_div)
  );

  jc_mash11 modulator (
    .clk          (clk_div),
    .rst_n        (div_rst_n),
    .word         (word_div[20:0]),
    .integer_mode (word_div[21]),
    .p            (p),
    .quant_phase  (quant_phase)
  );

endmodule
