`timescale 1ns / 1ps

// Frequency counter for the band search. A Gray counter runs on clk_div and is read in the
// clk_ref domain through two flops, where it is turned back into binary. A start pulse takes
// one reading, and the window's second reading is taken the given number of clk_ref cycles
// later; both pass the same synchroniser, so its latency drops out of the difference.

module jc_fcount #(
  parameter int WIDTH = 10
) (
  input  logic             clk_div,
  input  logic             div_rst_n,
  input  logic             clk_ref,
  input  logic             ref_rst_n,
  input  logic             start,
  input  logic [8:0]       window,
  output logic             done,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary_div, gray_div;
  logic [WIDTH-1:0] gray_sync1, gray_sync2;
  logic [WIDTH-1:0] binary_ref, first;
  logic [8:0]       remaining;
  logic             busy;

  // divider side
  always_ff @(posedge clk_div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      binary_div <= '0;
      gray_div   <= '0;
    end else begin
      binary_div <= binary_div + 1'b1;
      gray_div   <= (binary_div + 1'b1) ^ ((binary_div + 1'b1) >> 1);
    end
  end

  // reference side
  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_sync1 <= '0;
      gray_sync2 <= '0;
    end else begin
      gray_sync1 <= gray_div;
      gray_sync2 <= gray_sync1;
    end
  end

  for (genvar index = 0; index < WIDTH; index++) begin : gray_to_binary
    assign binary_ref[index] = ^(gray_sync2 >> index);
  end

  // count window
  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      first     <= '0;
      remaining <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        first     <= binary_ref;
        remaining <= window - 1'b1;
        busy      <= 1'b1;
      end else if (busy) begin
        if (remaining == 0) begin
          count <= binary_ref - first;
          done  <= 1'b1;
          busy  <= 1'b0;
        end else
          remaining <= remaining - 1'b1;
      end
    end
  end

endmodule
