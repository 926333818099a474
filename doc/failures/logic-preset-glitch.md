# Logic outputs start at zero

d_cosim drives every output ZERO in the operating point and the presets arrive only after its 150 ps
delay, so the DAC code, the band and P read as 0 for about 175 ps. In the behavioural loop the
oscillator then ran 0.75 MHz low on average over the first 100 ns, and the loop was still pulling that
in when the phase step came. The deck now holds each logic pin at its preset with `max()` against a
release signal that falls at 300 ps, after the logic's own outputs have arrived, so no edge is ever
seen. The mean phase error over the first 100 ns is now -1.9 ps.
