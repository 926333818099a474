`timescale 1ns / 1ps

// Lock and saturation detector on the integral path. The accumulator is averaged over windows
// of 128 cycles (64 when short is set), and a window counts as steady when its mean moved less
// than the threshold from the one before, once the expected move is taken off. With no ramp
// commanded the expected move is zero. During a ramp it is the move of the window before, or the
// commanded ramp when the move before was more than half the ramp away from it. The TDC counts
// as saturated in a window whose ones are outside an eighth of either end, and the length of the
// present run of equal bits is kept for the faster acquisition checks.

module jc_lockdet (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               restart,
  input  logic               short,
  input  logic [17:0]        code,
  input  logic               tdc_bit,
  input  logic signed [18:0] ramp_window,
  input  logic [17:0]        threshold,
  output logic               window_done,
  output logic [17:0]        mean,
  output logic [2:0]         steady,
  output logic               saturated,
  output logic [2:0]         saturated_run,
  output logic [6:0]         run
);

  logic [24:0]        sum;
  logic [6:0]         cycle;
  logic [7:0]         ones;
  logic               have_mean;
  logic               last_bit;
  logic [17:0]        window_mean;
  logic [7:0]         ones_total;
  logic [7:0]         ones_low, ones_high;
  logic signed [20:0] move, moved, ramp, last_move, ramp_miss;
  logic [19:0]        move_size, ramp_size, miss_size;
  logic               have_move, follows;
  logic               last_cycle, window_saturated;

  assign last_cycle  = short ? cycle[5:0] == 6'd63 : cycle == 7'd127;
  assign window_mean = short ? 18'((sum + 25'(code)) >> 6) : 18'((sum + 25'(code)) >> 7);
  assign ones_total  = ones + 8'(tdc_bit);
  assign ones_low    = short ? 8'd8 : 8'd16;
  assign ones_high   = short ? 8'd56 : 8'd112;

  assign window_saturated = ones_total < ones_low || ones_total > ones_high;

  // The ramp per window is given for 128 cycles, so a short window takes half of it. The fine
  // curve's slope differs from its 115 MHz average by up to 30 % within a frame, and the code then
  // ramps that much faster or slower than commanded, so a ramp window is judged against the move
  // of the one before.
  always_comb begin
    moved     = 21'($signed({1'b0, window_mean})) - 21'($signed({1'b0, mean}));
    ramp      = short ? 21'(ramp_window >>> 1) : 21'(ramp_window);
    ramp_size = ramp < 0 ? 20'(-ramp) : 20'(ramp);
    ramp_miss = last_move - ramp;
    miss_size = ramp_miss < 0 ? 20'(-ramp_miss) : 20'(ramp_miss);
    follows   = have_move && ramp != 0 && miss_size <= ramp_size >> 1;
    move      = moved - (follows ? last_move : ramp);
    move_size = move < 0 ? 20'(-move) : 20'(move);
  end

  // window sums
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum           <= '0;
      cycle         <= '0;
      ones          <= '0;
      have_mean     <= 1'b0;
      have_move     <= 1'b0;
      last_move     <= '0;
      mean          <= '0;
      steady        <= '0;
      saturated     <= 1'b0;
      saturated_run <= '0;
      window_done   <= 1'b0;
    end else if (restart) begin
      sum           <= '0;
      cycle         <= '0;
      ones          <= '0;
      have_mean     <= 1'b0;
      have_move     <= 1'b0;
      steady        <= '0;
      saturated     <= 1'b0;
      saturated_run <= '0;
      window_done   <= 1'b0;
    end else begin
      window_done <= last_cycle;
      if (last_cycle) begin
        sum       <= '0;
        cycle     <= '0;
        ones      <= '0;
        have_mean <= 1'b1;
        have_move <= have_mean;
        last_move <= moved;
        mean      <= window_mean;
        saturated <= window_saturated;
        if (window_saturated) begin
          if (saturated_run != 3'd7)
            saturated_run <= saturated_run + 1'b1;
        end else
          saturated_run <= '0;
        if (have_mean && move_size < 20'(threshold)) begin
          if (steady != 3'd7)
            steady <= steady + 1'b1;
        end else
          steady <= '0;
      end else begin
        sum   <= sum + 25'(code);
        cycle <= cycle + 1'b1;
        ones  <= ones_total;
      end
    end
  end

  // run of equal bits
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_bit <= 1'b0;
      run      <= '0;
    end else begin
      last_bit <= tdc_bit;
      if (tdc_bit != last_bit)
        run <= '0;
      else if (run != 7'd127)
        run <= run + 1'b1;
    end
  end

endmodule
