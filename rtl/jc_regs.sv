`timescale 1ns / 1ps

// Register block on the clk_ref bus. Writes act on the rising edge with we; the read data is a
// plain decode of addr. F0 is taken as a pair: F0_LO is held until F0_HI arrives, and the pair
// is committed only when the word lies in the legal frame range, else STATUS.error is set.

module jc_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  // control
  output logic        enable,
  output logic        chirp,
  output logic        manual,
  output logic        no_ff,
  output logic [20:0] f0,
  output logic        f0_write,
  output logic [3:0]  man_band,
  output logic [15:0] man_code,
  output logic [2:0]  man_m,
  output logic [2:0]  man_g,
  output logic [2:0]  man_icp,
  output logic [20:0] man_word,
  output logic        word_write,
  output logic        jump_write,
  output logic [15:0] jump_code,
  output logic [15:0] nominal,
  output logic [15:0] band_step,
  output logic [7:0]  trim_reference,

  // status
  input  logic [3:0]  state,
  input  logic        locked,
  input  logic        lock_lost_set,
  input  logic        cal_fail,
  input  logic [3:0]  band,
  input  logic        chirp_running,
  input  logic [2:0]  segment,
  input  logic [15:0] kfine,
  input  logic [2:0]  trim_m,
  input  logic [2:0]  trim_g,
  input  logic [2:0]  trim_icp,
  input  logic [15:0] code,
  input  logic [9:0]  count,
  input  logic [2:0]  steady,
  input  logic        saturated,
  input  logic [2:0]  saturated_run
);

  localparam logic [20:0] F0_LOWEST  = 21'd1835008;
  localparam logic [20:0] F0_HIGHEST = 21'd1869961;  // nearest word to 4.28 GHz

  localparam logic [4:0] CTRL     = 5'h00;
  localparam logic [4:0] F0_LO    = 5'h01;
  localparam logic [4:0] F0_HI    = 5'h02;
  localparam logic [4:0] MAN_BAND = 5'h03;
  localparam logic [4:0] MAN_CODE = 5'h04;
  localparam logic [4:0] MAN_GAIN = 5'h05;
  localparam logic [4:0] WORD_LO  = 5'h06;
  localparam logic [4:0] WORD_HI  = 5'h07;
  localparam logic [4:0] JUMP     = 5'h08;
  localparam logic [4:0] KNOM     = 5'h09;
  localparam logic [4:0] STEP     = 5'h0A;
  localparam logic [4:0] TRIMREF  = 5'h0B;
  localparam logic [4:0] STATUS   = 5'h10;
  localparam logic [4:0] KFINE    = 5'h11;
  localparam logic [4:0] TRIM     = 5'h12;
  localparam logic [4:0] CODE     = 5'h13;
  localparam logic [4:0] COUNT    = 5'h14;
  localparam logic [4:0] LOCKDET  = 5'h15;

  logic [15:0] f0_low_held;
  logic [20:0] f0_candidate;
  logic        lock_lost, error;
  logic [15:0] f0_low, f0_high, word_low, word_high;

  assign f0_candidate = {wdata[4:0], f0_low_held};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {no_ff, manual, chirp, enable} <= '0;
      f0             <= F0_LOWEST;
      f0_low_held    <= F0_LOWEST[15:0];
      f0_write       <= 1'b0;
      man_band       <= 4'd8;
      man_code       <= 16'd128 << 8;
      {man_icp, man_g, man_m} <= {3'd4, 3'd2, 3'd7};
      man_word       <= F0_LOWEST;
      word_write     <= 1'b0;
      jump_write     <= 1'b0;
      jump_code      <= '0;
      nominal        <= 16'd15063;
      band_step      <= 16'd10923;
      trim_reference <= 8'd46;
      lock_lost      <= 1'b0;
      error          <= 1'b0;
    end else begin
      f0_write   <= 1'b0;
      word_write <= 1'b0;
      jump_write <= 1'b0;
      if (lock_lost_set)
        lock_lost <= 1'b1;

      if (we) begin
        case (addr)
          CTRL:     {no_ff, manual, chirp, enable} <= wdata[3:0];
          F0_LO:    f0_low_held <= wdata;
          F0_HI:
            if (f0_candidate >= F0_LOWEST && f0_candidate <= F0_HIGHEST) begin
              f0       <= f0_candidate;
              f0_write <= 1'b1;
            end else
              error <= 1'b1;
          MAN_BAND: man_band <= wdata[3:0];
          MAN_CODE: man_code <= wdata;
          MAN_GAIN: {man_icp, man_g, man_m} <= wdata[8:0];
          WORD_LO:  man_word[15:0] <= wdata;
          WORD_HI: begin
            man_word[20:16] <= wdata[4:0];
            word_write      <= 1'b1;
            jump_write      <= wdata[15];
          end
          JUMP:     jump_code <= wdata;
          KNOM:     nominal <= wdata;
          STEP:     band_step <= wdata;
          TRIMREF:  trim_reference <= wdata[7:0];
          STATUS: begin
            // a lock loss in the same cycle wins over its clear
            if (wdata[5] && !lock_lost_set)
              lock_lost <= 1'b0;
            if (wdata[7])
              error <= 1'b0;
          end
          default: ;
        endcase
      end
    end
  end

  // read decode
  assign f0_low    = f0[15:0];
  assign f0_high   = 16'(f0 >> 16);
  assign word_low  = man_word[15:0];
  assign word_high = 16'(man_word >> 16);

  always_comb begin
    case (addr)
      CTRL:     rdata = {12'd0, no_ff, manual, chirp, enable};
      F0_LO:    rdata = f0_low;
      F0_HI:    rdata = f0_high;
      MAN_BAND: rdata = {12'd0, man_band};
      MAN_CODE: rdata = man_code;
      MAN_GAIN: rdata = {7'd0, man_icp, man_g, man_m};
      WORD_LO:  rdata = word_low;
      WORD_HI:  rdata = word_high;
      JUMP:     rdata = jump_code;
      KNOM:     rdata = nominal;
      STEP:     rdata = band_step;
      TRIMREF:  rdata = {8'd0, trim_reference};
      STATUS:   rdata = {segment, chirp_running, band, error, cal_fail, lock_lost, locked, state};
      KFINE:    rdata = kfine;
      TRIM:     rdata = {7'd0, trim_icp, trim_g, trim_m};
      CODE:     rdata = code;
      COUNT:    rdata = {6'd0, count};
      LOCKDET:  rdata = {9'd0, saturated_run, saturated, steady};
      default:  rdata = '0;
    endcase
  end

endmodule
