`timescale 1ps / 1fs

// jc_logic in manual mode for ngspice d_cosim, set up over its register bus from plusargs in the
// model's sim_args. The word step of a run is a WORD_HI write, with the JUMP step when it has one.
module jc_logic_cosim (
  input  logic [2:0]  in,   // clk_ref, clk_div, bit
  output logic [27:0] out   // en_pump, dac[7:0], p[3:0], band[3:0], icp[2:0], new word in the modulator, cancel[6:0]
);

  localparam logic [4:0] CTRL     = 5'h00;
  localparam logic [4:0] MAN_BAND = 5'h03;
  localparam logic [4:0] MAN_CODE = 5'h04;
  localparam logic [4:0] MAN_GAIN = 5'h05;
  localparam logic [4:0] WORD_LO  = 5'h06;
  localparam logic [4:0] WORD_HI  = 5'h07;
  localparam logic [4:0] JUMP     = 5'h08;
  localparam logic [4:0] KNOM     = 5'h09;
  localparam logic [4:0] STATUS   = 5'h10;

  localparam logic [15:0] ENABLE = 16'h0001;
  localparam logic [15:0] MANUAL = 16'h0004;
  localparam logic [15:0] NO_FF  = 16'h0008;

  localparam logic [3:0] STATE_SEARCH = 4'd4;
  localparam logic [3:0] STATE_MANUAL = 4'd11;

  // modulator steps from the word's arrival to the end of the boot, which set the run's P sequence
  localparam int MODULATOR_STEPS = 6;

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
  int knom         = -1;        // KNOM in 8.8, -1 leaves the reset value
  int trace        = 0;

  logic        rst_n, boot_ref, boot_div, boot_bit, booting;
  logic        clk_ref, clk_div, tdc_bit;
  logic [4:0]  addr;
  logic [15:0] wdata, rdata;
  logic        we;
  logic [15:0] control;
  logic [15:0] code_register, jump_register, word_high;
  logic        with_jump;
  logic [7:0]  dac;
  logic [3:0]  p, band;
  logic [2:0]  icp;
  logic [6:0]  cancel;
  logic        en_pump;
  int          cycle, pulses;

  // 0.2 ps a pulse, so that the sequencer's 500 start-up cycles pass in 0.1 ns of the run
  task automatic boot_pulse(input logic with_div = 1'b1);
    #0.1 begin
      boot_ref = 1'b1;
      boot_div = with_div;
    end
    #0.1 begin
      boot_ref = 1'b0;
      boot_div = 1'b0;
    end
    boot_bit = ~boot_bit;
  endtask

  // a bus write sampled on the next boot pulse
  task automatic boot_write(input logic [4:0] address, input logic [15:0] value);
    addr  = address;
    wdata = value;
    we    = 1'b1;
    boot_pulse();
    we   = 1'b0;
    addr = STATUS;
  endtask

  // Boot: read the presets, then a burst of short clock pulses before the first analog edge releases
  // the resets, writes the registers and takes the sequencer through its start-up waits into manual
  // mode, with the accumulator preloaded and the word in the modulator.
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
    void'($value$plusargs("knom=%d", knom));
    void'($value$plusargs("trace=%d", trace));

    // The word step is written three cycles ahead and the jump rides on it.
    if (word_cycle >= 0 && word_cycle < 4)
      $fatal(1, "jc_logic_cosim: +word_cycle=%0d is too early for the bus write", word_cycle);
    if (jump_cycle >= 0 && jump_size != 0 && jump_cycle != word_cycle)
      $fatal(1, "jc_logic_cosim: a jump comes only with the word step, +jump_cycle=%0d", jump_cycle);
    with_jump = word_cycle >= 0 && jump_cycle == word_cycle && jump_size != 0;
    control   = ENABLE | (word_cycle >= 0 && jump_cycle < 0 ? NO_FF : 16'h0000);

    // MAN_CODE and JUMP hold 8 fraction bits, the presets 10
    code_register = preload_code >= 262142 ? 16'hFFFF : 16'((preload_code + 2) >> 2);
    jump_register = 16'((jump_size + (jump_size < 0 ? -2 : 2)) / 4);
    word_high     = {with_jump, 10'd0, 5'(word_next >> 16)};

    // the pins as manual mode sets them, the pumps on
    out        = {1'b1, 8'(preload_code >> 10), 4'(word_start / 65536 - 16), 4'(band_preset), 3'(icp_preset), 1'b0, 7'b0};
    cycle      = 0;
    rst_n      = 1'b0;
    boot_ref   = 1'b0;
    boot_div   = 1'b0;
    boot_bit   = 1'b0;
    booting    = 1'b1;
    addr       = STATUS;
    wdata      = '0;
    we         = 1'b0;
    #1 rst_n = 1'b1;
    repeat (4) boot_pulse();

    if (knom >= 0)
      boot_write(KNOM, 16'(knom));
    boot_write(MAN_BAND, 16'(band_preset));
    boot_write(MAN_CODE, code_register);
    boot_write(MAN_GAIN, 16'({3'(icp_preset), 3'(shift), 3'(mantissa)}));
    boot_write(WORD_LO, 16'(word_start));
    boot_write(WORD_HI, 16'(word_start >> 16));
    boot_write(CTRL, control);

    // Manual mode is set once the band search is under way, which has loaded the nominal K_fine from
    // KNOM for the quantization cancelling. The replay cases in tests/cases were recorded with this
    // boot, whose pulse count sets the modulator's starting state.
    pulses = 0;
    while (rdata[3:0] != STATE_SEARCH && pulses < 1000) begin
      boot_pulse();
      pulses++;
    end
    if (rdata[3:0] != STATE_SEARCH)
      $fatal(1, "jc_logic_cosim: no band search after %0d boot pulses", pulses);
    boot_pulse();
    boot_write(CTRL, control | MANUAL);
    boot_pulse();
    if (rdata[3:0] != STATE_MANUAL)
      $fatal(1, "jc_logic_cosim: manual mode did not start");

    // The next word waits in WORD_LO, and the jump in JUMP, for the WORD_HI write of the run. Both
    // go in while the first word is still on its way to the modulator, whose steps are counted.
    if (word_cycle >= 0) begin
      if (with_jump)
        boot_write(JUMP, jump_register);
      boot_write(WORD_LO, 16'(word_next));
    end
    if (dut.word_div == {1'b0, 21'(word_start)})
      $fatal(1, "jc_logic_cosim: the word reached the modulator before its steps were counted");
    pulses = 0;
    while (dut.word_div != {1'b0, 21'(word_start)} && pulses < 16) begin
      boot_pulse();
      pulses++;
    end
    if (dut.word_div != {1'b0, 21'(word_start)})
      $fatal(1, "jc_logic_cosim: the word did not reach the modulator");
    repeat (MODULATOR_STEPS) boot_pulse();

    // An odd number of pulses since the preload leaves the accumulator one step off, and one more
    // clk_ref pulse, on which the bit has the other sign, takes it back.
    if (dut.code != {code_register, 2'b00})
      boot_pulse(1'b0);
    booting = 1'b0;
    if (trace != 0)
      $display("jc_logic_cosim: manual at %.0f ps, code %0d, DAC %0d", $realtime, dut.code, dac);
  end

  // The analog clocks are ignored during the boot, as either may sit high in the operating point.
  // The TDC bit alternates meanwhile, so that the running accumulator stays near its preload.
  assign clk_ref = booting ? boot_ref : in[2];
  assign clk_div = booting ? boot_div : in[1];
  assign tdc_bit = booting ? boot_bit : in[0];

  // Run events count analog clk_ref rising edges after the boot. A clock that sits high in the
  // operating point makes a rising edge at time 0, which is not counted. The WORD_HI write is
  // sampled two cycles ahead of word_cycle, where the sequencer takes the word up, so that it leaves
  // for the modulator on the next edge. The register path moves the code by the jump on word_cycle
  // itself, one cycle ahead of the word.
  always @(posedge in[2]) if (!booting) begin
    cycle <= cycle + 1;
    if (cycle + 1 == word_cycle - 3) begin
      addr  <= WORD_HI;
      wdata <= word_high;
      we    <= 1'b1;
    end else begin
      addr <= STATUS;
      we   <= 1'b0;
    end
    if (trace != 0 && cycle + 1 == word_cycle)
      $display("jc_logic_cosim: word %0d at %.0f ps", word_next, $realtime);
    if (trace != 0 && with_jump && cycle + 1 == word_cycle - 1)
      $display("jc_logic_cosim: jump %0d at %.0f ps", 4 * $signed(jump_register), $realtime);
  end

  jc_logic dut (
    .clk_ref  (clk_ref),
    .clk_div  (clk_div),
    .rst_n    (rst_n),
    .addr     (addr),
    .wdata    (wdata),
    .we       (we),
    .re       (1'b0),
    .rdata    (rdata),
    .tdc_bit  (tdc_bit),
    .en_bias  (),
    .en_ldo   (),
    .en_vco   (),
    .en_pump  (en_pump),
    .band     (band),
    .icp      (icp),
    .dac      (dac),
    .p        (p),
    .cancel   (cancel),
    .locked   (),
    .cal_fail ()
  );

  // The modulator's own copy of the word, for the bench to know which word each period divides by.
  logic word_new;
  assign word_new = dut.word_div != {1'b0, 21'(word_start)};

  // P goes to the pins on the falling clk_div edge. d_cosim loses an output change when a second input
  // edge arrives a few ps after the one that made it, which in lock happens to P as clk_ref rises
  // just after clk_div. The divider takes P up to 4 ns after the rising edge, so this costs no margin.
  logic [3:0] p_pin;
  initial p_pin = 4'(word_start / 65536 - 16);
  always @(negedge in[1]) if (!booting) p_pin <= p;

  always @(en_pump, dac, p_pin, band, icp, word_new, cancel, booting)
    if (!booting)
      out = {en_pump, dac, p_pin, band, icp, word_new, cancel};

endmodule
