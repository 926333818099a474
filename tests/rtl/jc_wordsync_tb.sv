`timescale 1ps / 100fs

// Self-checking testbench for jc_wordsync
module jc_wordsync_tb;

  localparam int TRANSFERS = 300;

  logic        source_clk = 1'b0;
  logic        dest_clk = 1'b0;
  logic        source_rst_n = 1'b1;
  logic        dest_rst_n = 1'b1;
  logic        load = 1'b0;
  logic [20:0] source_word = '0;
  logic        busy;
  logic [20:0] dest_word;

  integer seed = 150161;
  real    phase;

  jc_wordsync #(.WIDTH(21)) dut (.*);

  // 150.02 MHz and 161.00 MHz. The destination edges sit half a step off the source grid, so the
  // two never coincide and the edge count below is free of races.
  always #3333 source_clk = ~source_clk;

  initial begin
    phase = ($unsigned($random(seed)) % 6211) + 0.5;
    #(phase);
    forever begin
      dest_clk = 1'b1;
      #3105;
      dest_clk = 1'b0;
      #3106;
    end
  end

  int dest_edges = 0;
  int source_edges = 0;

  always @(posedge dest_clk) dest_edges++;

  // transfer bookkeeping, taken at the capture edge
  logic [20:0] old_word = '0, new_word = '0;
  int          capture_dest_edges, capture_source_edges;
  bit          in_flight = 0;
  int          transfers = 0, lowest = 99, highest = 0;
  int          latency_errors = 0, value_errors = 0, busy_errors = 0, order_errors = 0;
  int          busy_lowest = 99, busy_highest = 0;
  bit          seen_three = 0, seen_four = 0;
  string       latency_detail = "", value_detail = "", busy_detail = "", order_detail = "";

  always @(posedge source_clk) begin
    source_edges++;
    if (load && !busy) begin
      if (in_flight && order_errors++ == 0)
        order_detail = $sformatf("capture at %0t while a transfer was under way", $time);
      old_word             = new_word;
      new_word             = source_word;
      capture_dest_edges   = dest_edges;
      capture_source_edges = source_edges;
      in_flight            = 1;
      transfers++;
    end
  end

  // Each change of the destination word must be the new word, 3 or 4 destination edges after the
  // capture (half a source cycle to the request, two flops, the copy).
  always @(dest_word) begin
    if (dest_rst_n && source_rst_n) begin
      if (!in_flight || dest_word !== new_word) begin
        if (value_errors++ == 0)
          value_detail = $sformatf("dest_word %h at %0t, old %h, new %h, in flight %0b",
                                   dest_word, $time, old_word, new_word, in_flight);
      end else begin
        int latency;
        latency = dest_edges - capture_dest_edges;
        if (latency < lowest)  lowest = latency;
        if (latency > highest) highest = latency;
        if (latency == 3) seen_three = 1;
        if (latency == 4) seen_four = 1;
        if ((latency < 3 || latency > 4) && latency_errors++ == 0)
          latency_detail = $sformatf("transfer %0d arrived %0d destination edges after capture",
                                     transfers, latency);
      end
    end
  end

  // Busy must hold until the word has arrived and then clear 4 or 5 source cycles after the
  // capture (request and copy as above, two flops back).
  always @(negedge busy) begin
    if (source_rst_n && in_flight) begin
      int cycles;
      cycles = source_edges - capture_source_edges;
      if (cycles < busy_lowest)  busy_lowest = cycles;
      if (cycles > busy_highest) busy_highest = cycles;
      if (dest_word !== new_word && busy_errors++ == 0)
        busy_detail = $sformatf("busy cleared at %0t before %h arrived", $time, new_word);
      else if ((cycles < 4 || cycles > 5) && busy_errors++ == 0)
        busy_detail = $sformatf("busy cleared %0d source cycles after capture", cycles);
      in_flight = 0;
    end
  end

  `include "report.svh"

  task automatic source_cycle();
    @(posedge source_clk);
    #100;
  endtask

  initial begin
    logic [20:0] next_word, skipped;
    int          missed;

    missed = 0;
    #1000;
    source_rst_n = 1'b0;
    dest_rst_n   = 1'b0;
    #1000;
    report("wordsync_reset", dest_word !== '0 || busy !== 1'b0,
           $sformatf("dest_word %h, busy %b", dest_word, busy));
    source_rst_n = 1'b1;
    #2000;
    dest_rst_n = 1'b1;
    repeat (4) source_cycle();

    // single transfers, alternating random words and their complements so that every bit flips
    next_word = '0;
    for (int index = 0; index < TRANSFERS; index++) begin
      next_word   = index % 2 ? ~next_word : 21'($random(seed));
      source_word = next_word;
      load        = 1'b1;
      source_cycle();
      load        = 1'b0;
      source_word = 21'($random(seed));
      repeat (($unsigned($random(seed)) % 5) + 1) source_cycle();
      while (busy) source_cycle();
      if (dest_word !== next_word) missed++;
    end

    // a load while busy is ignored
    source_word = 21'h0A5A5;
    load        = 1'b1;
    source_cycle();
    skipped     = 21'h1F0F0;
    source_word = skipped;
    source_cycle();
    load = 1'b0;
    while (busy) source_cycle();
    repeat (8) source_cycle();
    report("wordsync_ignore_while_busy", dest_word !== 21'h0A5A5,
           $sformatf("dest_word %h, expected 0a5a5", dest_word));

    // load held high with a new word every cycle
    load = 1'b1;
    repeat (200) begin
      source_word = 21'($random(seed));
      source_cycle();
    end
    load = 1'b0;
    while (busy) source_cycle();
    repeat (8) source_cycle();

    report("wordsync_delivered", missed, $sformatf("%0d of %0d words not delivered", missed, TRANSFERS));
    report("wordsync_only_new_word", value_errors, value_detail);
    report("wordsync_latency", latency_errors, latency_detail);
    report("wordsync_latency_coverage", !(seen_three && seen_four),
           $sformatf("latencies seen from %0d to %0d destination edges", lowest, highest));
    report("wordsync_busy", busy_errors, busy_detail);
    report("wordsync_no_capture_while_busy", order_errors, order_detail);
    $finish;
  end

  // watchdog
  initial begin
    repeat (20000) @(posedge source_clk);
    $display("FAIL wordsync_watchdog: bench did not finish in 20000 cycles");
    $finish;
  end

endmodule
