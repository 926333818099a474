`timescale 1ns / 1ps

// MASH 1-1 modulator for the divider, clocked by clk_div. The word holds N with 5 integer and
// 16 fraction bits; two cascaded accumulators give y = c1 + c2 - c2' in {-1, 0, 1, 2}, and
// P = N_int + y - 16 makes the chain divide by N_int + y. In integer mode both accumulators
// are cleared and the chain divides by N_int, which the band search uses. quant_phase is the sum
// of y less the word's fraction so far, the oscillator periods by which the divider edge lags an
// exact divider, for the integral path to cancel.

module jc_mash11 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [20:0] word,
  input  logic        integer_mode,
  output logic [3:0]  p,
  output logic signed [9:0] quant_phase
);

  logic [15:0]       first, second;
  logic              carry_last;
  logic [15:0]       fraction;
  logic [4:0]        whole;
  logic [16:0]       first_sum, second_sum;
  logic              first_carry, second_carry;
  logic signed [2:0] y;
  logic signed [6:0] division;

  assign {whole, fraction} = word;
  assign first_sum    = {1'b0, first} + {1'b0, fraction};
  assign second_sum   = {1'b0, second} + {1'b0, first_sum[15:0]};
  assign first_carry  = first_sum[16];
  assign second_carry = second_sum[16];

  always_comb begin
    y = 3'(first_carry) + 3'(second_carry) - 3'(carry_last);
    if (integer_mode)
      y = '0;
    division = 7'(whole) + 7'(y) - 7'sd16;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first      <= '0;
      second     <= '0;
      carry_last <= 1'b0;
      p          <= '0;
    end else begin
      if (integer_mode) begin
        first      <= '0;
        second     <= '0;
        carry_last <= 1'b0;
      end else begin
        first      <= first_sum[15:0];
        second     <= second_sum[15:0];
        carry_last <= second_carry;
      end
      if (division < 0)
        p <= '0;
      else if (division > 15)
        p <= 4'd15;
      else
        p <= division[3:0];
    end
  end

  // c2 - first / 2^16 in 2^-8 periods, registered on the falling edge for the clk_ref side
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) quant_phase <= '0;
    else        quant_phase <= $signed({1'b0, carry_last, 8'b0}) - $signed({2'b0, first[15:8]});

endmodule
