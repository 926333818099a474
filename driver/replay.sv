`timescale 1ps / 1fs

// Replays a co-simulated loop run through the same wrapper and RTL, from the logic's input changes.
module jc_logic_replay;

  logic [2:0]  in;
  logic [27:0] out;
  string       events_path, changes_path;
  int          events, changes;
  real         t_event;
  int          ref_level, div_level, bit_level;

  jc_logic_cosim logic_copy (.in(in), .out(out));

  // every output change, in ps, with the DAC code and P as the pins get them
  always @(out)
    if (changes != 0)
      $fdisplay(changes, "%.3f %0d %0d", $realtime, out[26:19], out[18:15]);

  initial begin
    if (!$value$plusargs("events=%s", events_path) || !$value$plusargs("changes=%s", changes_path))
      $fatal(1, "jc_logic_replay: +events= and +changes= are needed");
    changes = $fopen(changes_path, "w");
    events = $fopen(events_path, "r");
    if (changes == 0 || events == 0)
      $fatal(1, "jc_logic_replay: cannot open %s or %s", events_path, changes_path);

    // Each line is a time in ps and the three input levels from then on. The first line is time 0,
    // where d_cosim hands over the operating point's levels.
    while ($fscanf(events, "%f %d %d %d\n", t_event, ref_level, div_level, bit_level) == 4) begin
      if (t_event > $realtime)
        #(t_event - $realtime);
      in = {1'(ref_level), 1'(div_level), 1'(bit_level)};
    end
    if (!$feof(events))
      $fatal(1, "jc_logic_replay: unreadable line in %s", events_path);
    #1000;
    $fclose(changes);
    $display("jc_logic_replay: done");
    $finish;
  end

endmodule
