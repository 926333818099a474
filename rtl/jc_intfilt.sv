`timescale 1ns / 1ps

// Integral path of the loop, clocked by clk_ref. Each cycle the accumulator (8 integer and
// 10 fraction bits of a DAC LSB) steps up by K_I when the TDC bit is 1 and down when it is 0,
// with K_I = m * 2^(g-10) LSB, and saturates at both ends. A jump adds a signed feed-forward
// step at once and, when jump_boost is set, raises K_I four times for 75 cycles; boost_hold
// raises it for as long as it is held. A second-order error-feedback requantizer turns the
// accumulator into the 8-bit DAC code, which saturates at 0 and 255 instead of wrapping.

module jc_intfilt (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               tdc_bit,
  input  logic [2:0]         gain_mantissa,
  input  logic [2:0]         gain_shift,
  input  logic               freeze,
  input  logic               preload,
  input  logic [17:0]        preload_code,
  input  logic               jump,
  input  logic               jump_boost,
  input  logic signed [18:0] jump_step,
  input  logic               boost_hold,
  output logic [17:0]        code,
  output logic [7:0]         dac,
  output logic               boost
);

  localparam logic [17:0] CODE_MAX = '1;
  localparam int BOOST_CYCLES = 75;

  logic [6:0]         boost_count;
  logic [11:0]        gain;
  logic signed [20:0] step;
  logic signed [20:0] sum;
  logic [9:0]         residue, residue_last;
  logic signed [19:0] shaped;

  // gain in 2^-10 LSB units
  always_comb begin
    gain = 12'(gain_mantissa) << gain_shift;
    if (boost)
      gain = gain << 2;
  end

  always_comb begin
    step = '0;
    if (!freeze)
      step = tdc_bit ? $signed({9'b0, gain}) : -$signed({9'b0, gain});
    sum = $signed({3'b0, code}) + step;
    if (jump)
      sum = sum + 21'(jump_step);
  end

  // accumulator
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      code <= 18'd128 << 10;
    else if (preload)
      code <= preload_code;
    else if (sum < 0)
      code <= '0;
    else if (sum > $signed({3'b0, CODE_MAX}))
      code <= CODE_MAX;
    else
      code <= sum[17:0];
  end

  // gain boost after a jump
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      boost_count <= '0;
    else if (jump && jump_boost)
      boost_count <= 7'(BOOST_CYCLES);
    else if (boost_count != 0)
      boost_count <= boost_count - 1'b1;
  end

  assign boost = boost_count != 0 || boost_hold;

  // Requantizer. The DAC takes the integer part of code + 2 r1 - r2, so it gets the code less the
  // second difference of the residues, and a code idling near an integer gives no slow tone. The
  // DAC code sits 1 below to 2 above the code's integer part and clips at both ends, while the
  // residues keep the fraction. A preload clears them, so an integer preload reaches the DAC exactly.
  assign shaped = $signed({2'b0, code}) + $signed({9'b0, residue, 1'b0})
                - $signed({10'b0, residue_last});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dac          <= 8'd128;
      residue      <= '0;
      residue_last <= '0;
    end else begin
      if (shaped[19])      dac <= 8'd0;
      else if (shaped[18]) dac <= 8'd255;
      else                 dac <= shaped[17:10];
      residue      <= preload ? '0 : shaped[9:0];
      residue_last <= preload ? '0 : residue;
    end
  end

endmodule
