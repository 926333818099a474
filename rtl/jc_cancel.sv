`timescale 1ns / 1ps

// Code of the cancel DAC on vp, clocked by clk_ref. The modulator's phase for the pump pulse at a
// reference edge crosses on that edge, and cp_cancel puts one unit, the pump's charge for 1/32 of
// an oscillator period, on vp in the half period after it. A late divider makes the pump source,
// so the cancel DAC then sinks (cancel[6] set). The phase is rounded to 1/32 period with
// first-order error feedback, so the rounding's residue has no slow part.

module jc_cancel (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic signed [9:0] quant_phase,
  output logic [6:0]        cancel
);

  logic signed [10:0] sum;
  logic signed [7:0]  code;
  logic [5:0]         size;
  logic signed [2:0]  residue;

  // A plain rounding leaves a residue that drifts slowly while a ramp's fraction passes near a
  // simple ratio, and a few picoseconds held for microseconds move vp by a millivolt. The phase lies
  // within a period either way, so the magnitude stays at 33 or below.
  assign sum  = 11'(quant_phase) + 11'(residue);
  assign code = 8'((sum + 11'sd4) >>> 3);
  assign size = code[7] ? 6'(-code) : 6'(code);

  // The modulator registers its phase on the falling clk_div edge, half a period clear of clk_ref
  // in lock, and this one flop takes it across.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cancel  <= '0;
      residue <= '0;
    end else if (!enable) begin
      cancel  <= '0;
      residue <= '0;
    end else begin
      cancel  <= {!code[7] && code != 0, size};
      residue <= 3'(sum - 11'(code) * 11'sd8);
    end

endmodule
