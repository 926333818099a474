`timescale 1ns / 1ps

// Carries a word from the source clock to the destination clock by a toggle handshake. A load
// captures the word and toggles the launch flag; the request follows half a source cycle later,
// the destination sees it after two flops and copies the held word, which cannot change until
// the acknowledge has come back through two flops. Moving the request to the falling source
// edge keeps it away from the destination's rising edges while the loop is locked, so the
// latency is the same every time and a feed-forward code step can be timed against it.

module jc_wordsync #(
  parameter int WIDTH = 21
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic             load,
  input  logic [WIDTH-1:0] source_word,
  output logic             busy,
  input  logic             dest_clk,
  input  logic             dest_rst_n,
  output logic [WIDTH-1:0] dest_word
);

  logic [WIDTH-1:0] held;
  logic             launch, request;
  logic [1:0]       acknowledge_sync;
  logic [2:0]       request_sync;

  // source side
  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      held             <= '0;
      launch           <= 1'b0;
      acknowledge_sync <= '0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], request_sync[2]};
      if (load && !busy) begin
        held   <= source_word;
        launch <= ~launch;
      end
    end
  end

  always_ff @(negedge source_clk or negedge source_rst_n)
    if (!source_rst_n) request <= 1'b0;
    else               request <= launch;

  assign busy = launch ^ acknowledge_sync[1];

  // destination side
  always_ff @(posedge dest_clk or negedge dest_rst_n) begin
    if (!dest_rst_n) begin
      request_sync <= '0;
      dest_word    <= '0;
    end else begin
      request_sync <= {request_sync[1:0], request};
      if (request_sync[2] ^ request_sync[1])
        dest_word <= held;
    end
  end

endmodule
