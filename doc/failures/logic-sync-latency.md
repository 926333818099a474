# Word crossing latency changed with the sign of the phase error

In lock the clk_ref and clk_div edges lie within about 200 ps of each other, and the word
synchroniser's request toggled on the rising clk_ref edge. Whether the first clk_div flop saw it at once
or one cycle later then followed the sign of the instantaneous phase error, so the N step moved by a
cycle against the feed-forward code step from run to run (word changes at cycles 182 and 183 gave the
same N step). Each cycle of misalignment is about 8 ps of phase kick for a 5 MHz jump. The request now
toggles on the falling clk_ref edge, half a cycle away from any clk_div edge in lock, so the latency is
fixed (code at the DAC pins at J+2, first changed divider interval at W+6 for a word at cycle W).
